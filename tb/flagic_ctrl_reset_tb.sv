// flagic_ctrl_reset_tb: after reset every output of flagic_ctrl is known (no X or Z).
//
// Nothing is initialised inside the logic: its registers start at X, as in silicon they start at
// any value. The bus is left unknown (wr and wdata X) until reset is asserted, and wdata stays X
// afterwards. Each output bit (rdata, pending, MODE, F, Q: 21 bits) is counted once for every
// check point at which it is X or Z:
//   1. 1 ns into reset, before any clock edge (the reset acts at once),
//   2. at the end of a 2 us reset with both clocks running,
//   3. 5 us after reset is released, idle bus, CLK running (the codes went out at apply points),
//   4. 1 us after a write of 0 with CLK stopped, and 3 us after CLK runs again.
// Prints `unknown_outputs = N`.
`timescale 1ns / 1ps
module flagic_ctrl_reset_tb;
    logic pclk = 1'b0, clk = 1'b0, clk_run = 1'b1;
    logic rst_n = 1'bx, wr = 1'bx;
    logic [9:0] wdata = 'x;
    wire  [9:0] rdata;
    wire        pending;
    wire  [1:0] mode;
    wire  [2:0] f;
    wire  [4:0] q;
    always #50.0 pclk = ~pclk;                       // bus clock, 10 MHz
    always begin                                     // CLK, 1 MHz; a stop holds it low
        #500.0;
        if (clk_run || clk) clk = ~clk;
    end

    flagic_ctrl dut (.pclk(pclk), .rst_n(rst_n), .wr(wr), .wdata(wdata), .rdata(rdata),
                     .pending(pending), .clk_filt(clk), .mode(mode), .f(f), .q(q));

    localparam int NOUT = $bits({rdata, pending, mode, f, q});
    wire [NOUT-1:0] outs = {rdata, pending, mode, f, q};
    integer unknown = 0;
    task automatic count(input string at);
        integer k, n;
        n = 0;
        for (k = 0; k < NOUT; k++) if ($isunknown(outs[k])) n++;
        if (n > 0) $display("UNKNOWN at %0.3f us (%s): %0d output bits, outputs %b", $realtime / 1000.0, at, n, outs);
        unknown += n;
    endtask

    initial begin
        #20.0;
        rst_n = 1'b0;
        wr = 1'b0;
        #1.0;
        count("1 ns into reset");
        #2000.0;
        count("end of reset");
        rst_n = 1'b1;
        #5000.0;
        count("5 us after reset");
        @(negedge clk);
        clk_run = 1'b0;
        @(negedge pclk);
        wr = 1'b1;
        wdata = '0;
        @(negedge pclk);
        wr = 1'b0;
        wdata = 'x;
        #1000.0;
        count("write with CLK stopped");
        clk_run = 1'b1;
        #3000.0;
        count("CLK running again");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
