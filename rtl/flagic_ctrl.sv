// flagic_ctrl: the 1.2 V control logic of flagic (DVDD domain).
//
// Register interface: one 10-bit register, written in one bus-clock cycle.
//   pclk        the bus clock: 10 MHz (100 ns), synchronous to the bus (wr, wdata)
//   rst_n       reset, active low: asserted at once, released on pclk (two-stage synchroniser)
//   wr          write strobe, sampled on pclk's rising edge
//   wdata[9:0]  {Q[4:0], F[2:0], MODE[1:0]}
//   rdata[9:0]  the register as last written (the codes that the macro gets next)
//   pending     high from a write until its codes reach the macro's pins
// Reset values: MODE = 00 (band-pass), F = 7 (20 kHz), Q = 16 (Q = 4 untrimmed): the register and
// the pins alike, from the moment rst_n goes low.
//
// Codes and the filter clock. The macro gates each FBR bit group's phases with F and switches
// its Q bits and mode selectors on the level-shifted codes; a code that changes near an edge of
// CLK lands, through the level shifters' skew, inside the non-overlap and cuts one phase of one
// group short (design review, lesser findings). So the codes change at one point of CLK only:
// the middle of phase 1. CLK is brought into the pclk domain by a two-stage synchroniser; its
// rising edge is seen 2 to 3 pclk periods after it happens, and the pins take the register's
// value on that pclk edge: 200 to 300 ns into phase 1 (CLK high, 500 ns long at 1 MHz), at least
// 200 ns from either phase edge, far beyond the level shifters' skew (a few ns). The codes then
// stay for the whole CLK period. With CLK stopped the pins keep their codes and a write waits
// (pending stays high).
//
// APPLY_DELAY adds pclk periods after the seen edge, for a faster bus clock: with a bus clock of
// period T the pins change (2 + APPLY_DELAY) T to (3 + APPLY_DELAY) T after CLK rises, which must
// lie inside phase 1 away from both of its edges (0 for T = 100 ns, the default; 3 for 50 ns).
// CLK must stay high and low for more than one pclk period each.
module flagic_ctrl #(
    parameter int unsigned APPLY_DELAY = 0
) (
    input  logic       pclk,
    input  logic       rst_n,
    input  logic       wr,
    input  logic [9:0] wdata,
    output logic [9:0] rdata,
    output logic       pending,
    input  logic       clk_filt,   // the filter clock CLK, 1 MHz, as the macro receives it
    output logic [1:0] mode,       // to the macro's MODE[1:0]
    output logic [2:0] f,          // to the macro's F[2:0]
    output logic [4:0] q           // to the macro's Q[4:0]
);
    localparam logic [1:0] MODE_RESET = 2'b00;   // band-pass
    localparam logic [2:0] F_RESET    = 3'd7;    // f0 = 20 kHz
    localparam logic [4:0] Q_RESET    = 5'd16;   // nominal Q = 4
    localparam logic [9:0] REG_RESET  = {Q_RESET, F_RESET, MODE_RESET};

    // Reset: asynchronous assertion, release synchronised to pclk.
    logic rst_meta_n, rst_sync_n;
    always_ff @(posedge pclk or negedge rst_n)
        if (!rst_n) {rst_sync_n, rst_meta_n} <= 2'b00;
        else        {rst_sync_n, rst_meta_n} <= {rst_meta_n, 1'b1};

    // CLK into the pclk domain: two synchronising stages, a third for the edge. Reset to 111, as
    // if CLK had long been high: a rise needs clk_last low, which only a sample of CLK gives, so
    // a CLK that is high at the release is no edge and the first rise seen is a real one.
    logic clk_meta, clk_sync, clk_last;
    always_ff @(posedge pclk or negedge rst_sync_n)
        if (!rst_sync_n) {clk_last, clk_sync, clk_meta} <= 3'b111;
        else             {clk_last, clk_sync, clk_meta} <= {clk_sync, clk_meta, clk_filt};
    wire clk_rise = clk_sync & ~clk_last;

    // The point at which the codes change: CLK's rise as seen here, APPLY_DELAY periods later.
    logic apply;
    generate
        if (APPLY_DELAY == 0) begin : g_now
            assign apply = clk_rise;
        end else begin : g_later
            logic [APPLY_DELAY-1:0] dly;
            always_ff @(posedge pclk or negedge rst_sync_n)
                if (!rst_sync_n) dly <= '0;
                else             dly <= {dly, clk_rise};   // width-truncated shift left
            assign apply = dly[APPLY_DELAY-1];
        end
    endgenerate

    // The register, written by the bus; its value waits for the next apply point.
    always_ff @(posedge pclk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            rdata   <= REG_RESET;
            pending <= 1'b0;
        end else if (wr) begin
            rdata   <= wdata;
            pending <= 1'b1;
        end else if (apply) begin
            pending <= 1'b0;
        end

    // The pins: loaded from the register at the apply point only.
    always_ff @(posedge pclk or negedge rst_sync_n)
        if (!rst_sync_n) {q, f, mode} <= REG_RESET;
        else if (apply)  {q, f, mode} <= rdata;
endmodule
