// Icarus testbench of trim_ctl against the latch model of morsel_latch/trimloop.py (doc/trim_controller.rst).
//
// The model writes two files: the balance point of every code in uV (1024 lines, coarse * 64 + level, level 0
// being fine code -32), and one disturbance per cycle in uV, the noise of that decision less the drift. The cell
// decides 1 when the disturbance is above the balance point of the code on its pins. The testbench writes one
// line a cycle: cycle, bit, ready, coarse, fine. It stops with a line starting "error" when a file cannot be read
// or when trim_cb is not the complement of trim_c.
//
// Plusargs: +flips=FILE +stream=FILE +trace=FILE +cycles=N, and +load=CODE to load {coarse, fine} after reset.

`timescale 1ns / 1ps

module trim_ctl_tb;
    parameter COARSE_LOG = 5;
    parameter FINE_LOG = 6;
    parameter FINE_GROW = 1;
    parameter TRACK_LOG = 3;
    parameter DEAD = 1;

    reg clk = 1'b0, rst = 1'b1, bit_in = 1'b0, load = 1'b0;
    reg [9:0] load_code = 10'd0;
    wire [3:0] trim_c, trim_cb;
    wire [5:0] trim_f;
    wire ready;

    trim_ctl #(.COARSE_LOG(COARSE_LOG), .FINE_LOG(FINE_LOG), .FINE_GROW(FINE_GROW), .TRACK_LOG(TRACK_LOG),
               .DEAD(DEAD)) dut (
        .clk(clk), .rst(rst), .bit_in(bit_in), .load(load), .load_code(load_code),
        .trim_c(trim_c), .trim_cb(trim_cb), .trim_f(trim_f), .ready(ready));

    integer flips [0:1023];
    reg [1023:0] flips_name, stream_name, trace_name;
    integer stream, trace, cycles, code, cycle, value, got, index, file;

    wire [5:0] level = {~trim_f[5], trim_f[4:0]};

    task fail(input [8*80-1:0] text);
        begin
            $display("error %0s", text);
            $finish;
        end
    endtask

    initial begin
        if (!$value$plusargs("flips=%s", flips_name)) fail("no +flips");
        if (!$value$plusargs("stream=%s", stream_name)) fail("no +stream");
        if (!$value$plusargs("trace=%s", trace_name)) fail("no +trace");
        if (!$value$plusargs("cycles=%d", cycles)) fail("no +cycles");
        file = $fopen(flips_name, "r");
        if (file == 0) fail("cannot open the flips file");
        for (index = 0; index < 1024; index = index + 1) begin
            got = $fscanf(file, "%d", value);
            if (got != 1) fail("the flips file has fewer than 1024 numbers");
            flips[index] = value;
        end
        $fclose(file);
        stream = $fopen(stream_name, "r");
        if (stream == 0) fail("cannot open the stream file");
        trace = $fopen(trace_name, "w");
        if (trace == 0) fail("cannot open the trace file");

        // reset on the first falling edge, load on the second if asked
        #10 clk = 1'b1;
        #5 clk = 1'b0;
        #1 rst = 1'b0;
        if ($value$plusargs("load=%d", code)) begin
            load = 1'b1;
            load_code = code;
            #4 clk = 1'b1;
            #5 clk = 1'b0;
            #1 load = 1'b0;
            #4;
        end else begin
            #4;
        end

        for (cycle = 0; cycle < cycles; cycle = cycle + 1) begin
            // evaluation: the cell decides on the code now on its pins
            if (trim_cb !== ~trim_c) fail("trim_cb is not the complement of trim_c");
            got = $fscanf(stream, "%d", value);
            if (got != 1) fail("the stream file ends before the last cycle");
            clk = 1'b1;
            #1 bit_in = value > flips[trim_c * 64 + level];
            $fwrite(trace, "%0d %0d %0d %0d %0d\n", cycle, bit_in, ready, trim_c, $signed(trim_f));
            #4 clk = 1'b0;
            #5;
        end
        $fclose(trace);
        $fclose(stream);
        $display("done %0d cycles", cycles);
        $finish;
    end
endmodule
