// Trim controller of the morsel-latch TRNG cell (doc/trim_controller.rst).
//
// At power-up it searches the coarse code and then the fine code, one bit at a time from the top, by counting
// the ones of the cell over a window at each trial code; the window doubles as the fine step halves and is 2048
// bits at the least fine bit. It then tracks: it counts ones over a window of 2^TRACK_LOG bits and moves the fine
// code by one when the count leaves a dead band around half the window. When the fine code would leave its bank
// it steps the coarse code by one, lowers ready and searches the fine code again. ready is low from reset until
// the search ends, during a carry's search, in the first window after a load, and while the code is saturated
// (at an end code with the last window asking to move further out); the code is then kept and tracking goes on.
//
// A higher code lowers the balance point of the cell (two coarse steps excepted, doc/trim.rst), so too many ones
// move the code down. Every register acts on the falling edge of clk, in the cell's reset phase, after out settles.

`timescale 1ns / 1ps

module trim_ctl #(
    parameter COARSE_LOG = 5,  // log2 of the window of each coarse trial
    parameter FINE_LOG = 6,    // log2 of the window of the first fine trial (fine bit 5)
    parameter FINE_GROW = 1,   // the window's log2 grows by this at each lower fine bit
    parameter TRACK_LOG = 3,   // log2 of the tracking window W
    parameter DEAD = 1         // dead band: no move while the count of ones is within W/2 +- DEAD
) (
    input  wire       clk,
    input  wire       rst,        // synchronous, active high
    input  wire       bit_in,     // out of the TRNG cell
    input  wire       load,       // start tracking from load_code
    input  wire [9:0] load_code,  // {coarse[3:0], fine[5:0]}, fine in two's complement as on trim_f
    output wire [3:0] trim_c,
    output wire [3:0] trim_cb,
    output wire [5:0] trim_f,
    output reg        ready
);

    localparam COUNT_BITS = 13;
    localparam [1:0] COARSE = 2'd0, FINE = 2'd1, TRACK = 2'd2;
    // fine level held through the coarse search (fine code -24): the balance then lies between this level and the
    // level one coarse step higher, which the fine bank spans with 8 levels to spare at the bottom
    localparam [5:0] SEARCH_LEVEL = 6'd8;
    localparam [COUNT_BITS-1:0] TRACK_LEN = 1 << TRACK_LOG;

    reg [1:0] state;
    reg [3:0] coarse;
    reg [5:0] level;                    // fine code as offset binary: level 0 is fine code -32
    reg [2:0] trial;                    // bit under trial in the search
    reg [COUNT_BITS-1:0] seen, ones;    // bits and ones of the window so far

    assign trim_c = coarse;
    assign trim_cb = ~coarse;
    assign trim_f = {~level[5], level[4:0]};

    // window length of the present step
    wire [COUNT_BITS-1:0] window =
        state == COARSE ? (1 << COARSE_LOG) :
        state == FINE ? (1 << (FINE_LOG + FINE_GROW * (5 - trial))) : TRACK_LEN;

    wire [COUNT_BITS-1:0] total = ones + bit_in;          // ones of the window with this bit
    wire last = seen == window - 1;                       // this bit ends the window
    wire many = {total, 1'b0} > {1'b0, window};           // more than half the window were ones
    wire track_down = total > (TRACK_LEN >> 1) + DEAD;
    wire track_up = total < (TRACK_LEN >> 1) - DEAD;
    wire leaving = (track_up && level == 6'd63) || (track_down && level == 6'd0);   // fine code at an end

    always @(negedge clk) begin
        if (rst) begin
            state <= COARSE;
            coarse <= 4'b1000;
            level <= SEARCH_LEVEL;
            trial <= 3'd3;
            seen <= 0;
            ones <= 0;
            ready <= 1'b0;
        end else if (load) begin
            state <= TRACK;
            coarse <= load_code[9:6];
            level <= {~load_code[5], load_code[4:0]};
            seen <= 0;
            ones <= 0;
            ready <= 1'b0;
        end else if (!last) begin
            seen <= seen + 1'b1;
            ones <= total;
        end else begin
            seen <= 0;
            ones <= 0;
            case (state)
                COARSE: begin
                    // keep the trial bit unless the code gave too many ones
                    if (many) coarse[trial] <= 1'b0;
                    if (trial == 0) begin
                        state <= FINE;
                        trial <= 3'd5;
                        level <= 6'b100000;
                    end else begin
                        coarse[trial - 1] <= 1'b1;
                        trial <= trial - 1'b1;
                    end
                end
                FINE: begin
                    if (many) level[trial] <= 1'b0;
                    if (trial == 0) begin
                        state <= TRACK;
                        ready <= 1'b1;
                    end else begin
                        level[trial - 1] <= 1'b1;
                        trial <= trial - 1'b1;
                    end
                end
                default: begin
                    if (leaving) begin
                        if (track_up ? coarse == 4'd15 : coarse == 4'd0) begin
                            ready <= 1'b0;          // saturated: keep the code
                        end else begin
                            coarse <= track_up ? coarse + 1'b1 : coarse - 1'b1;
                            state <= FINE;
                            trial <= 3'd5;
                            level <= 6'b100000;
                            ready <= 1'b0;
                        end
                    end else begin
                        if (track_up) level <= level + 1'b1;
                        else if (track_down) level <= level - 1'b1;
                        ready <= 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
