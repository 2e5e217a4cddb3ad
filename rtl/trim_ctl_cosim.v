// trim_ctl as the prob bench runs it inside ngspice through d_cosim: the same ports, and one line a cycle with
// the code and ready that the controller drives, which the bench compares with the levels on the cell's pins.

`timescale 1ns / 1ps

module trim_ctl_cosim (
    input  wire       clk,
    input  wire       rst,
    input  wire       bit_in,
    input  wire       load,
    input  wire [9:0] load_code,
    output wire [3:0] trim_c,
    output wire [3:0] trim_cb,
    output wire [5:0] trim_f,
    output wire       ready
);

    trim_ctl ctl (
        .clk(clk), .rst(rst), .bit_in(bit_in), .load(load), .load_code(load_code),
        .trim_c(trim_c), .trim_cb(trim_cb), .trim_f(trim_f), .ready(ready));

    integer cycle = 0, shown = 0;
    wire signed [5:0] fine = trim_f;

    // $strobe prints after the falling edge's register updates, with every argument as it is then
    always @(negedge clk) begin
        shown = cycle;
        cycle = cycle + 1;
        $strobe("rtl %0d %0d %0d %0d", shown, trim_c, fine, ready);
    end

endmodule
