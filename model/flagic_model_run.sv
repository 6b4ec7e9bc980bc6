// flagic_model_run: the Icarus top that runs flagic_model on a step and writes its output as an
// ngspice ASCII raw file (time, v(vout), v(vin), against VCM), so that the transistors' measures
// (flagic ring, flagic.response) read the model's record as they read a transistor record.
//
// The clock is the benches' fixture: 1 MHz, rising at t = 0 (phase 1 while high). VIN steps by
// +vstep at +tstep_ns plus 1 ns (just after that clock edge, as the fixture's 2 ns edge starts at
// the edge). Each half clock is written as two rows holding the value the model reaches at its
// end, one 2 ns after the phase starts and one at its end: VOUT is settled over the phase, as
// the transistors' VOUT is at the instant flagic samples it (0.45 us into phase 1).
//
// Plusargs: +mode=0..3 +f=0..7 +q=0..31 +vstep=V (0.1) +tstep_ns=N (5000) +tstop_ns=N (45000)
// +raw=FILE (model.raw). Model parameters: iverilog -P flagic_model_run.NAME=value (each is
// passed to flagic_model; defaults: flagic_model's, the tt values).
// At the end it prints the run's settling figures (`name = number`): model_beta_a1,
// model_beta_a2 (each op-amp's own feedback factor) and model_settle_residual (the largest
// element of the half clock's residual matrix).
`timescale 1ns / 1ps

module flagic_model_run #(
    parameter real CU = 49.649e-15,
    parameter real KG0 = 1.0806, parameter real KG1 = 1.0551, parameter real KG2 = 1.0645,
    parameter real KG3 = 1.04752, parameter real KG4 = 1.05537, parameter real KG5 = 1.05098,
    parameter real KG6 = 1.04495, parameter real KG7 = 1.03891,
    parameter real KGH0 = 1.0746, parameter real KGH1 = 1.0740, parameter real KGH2 = 1.0599,
    parameter real KGH3 = 1.05491, parameter real KGH4 = 1.05819, parameter real KGH5 = 1.05609,
    parameter real KGH6 = 1.04687, parameter real KGH7 = 1.04263,
    parameter real CA_U = 535.0, parameter real CB_U = 535.0, parameter real CXF_U = 45.0,
    parameter real CD_U = 30.0, parameter real CE_U = 44.0, parameter real CQOFF = 0.4e-15,
    parameter real CFA = 58.01e-15, parameter real CFB = 82.23e-15, parameter real CFAB = 16.24e-15,
    parameter real CHA = 33.67e-15, parameter real CHB = 45.71e-15, parameter real CHAB = 11.05e-15,
    parameter real CIN = 14.81e-15,
    parameter real CW3 = 30.0e-15, parameter real CW4 = 30.0e-15, parameter real CW5 = 30.0e-15,
    parameter real A0_1 = 11321.0, parameter real A0_2 = 11321.0,
    parameter real GBW_1 = 7.1847e6, parameter real GBW_2 = 7.1847e6,
    parameter real T_SETTLE = 480.0e-9
);
    localparam real TH = 500.0;            // half clock, ns

    logic clk = 1'b0;
    logic [1:0] mode;
    logic [2:0] f;
    logic [4:0] q;
    real vin = 0.0;
    real vout;

    flagic_model #(
        .CU(CU), .KG0(KG0), .KG1(KG1), .KG2(KG2), .KG3(KG3), .KG4(KG4), .KG5(KG5), .KG6(KG6),
        .KG7(KG7), .KGH0(KGH0), .KGH1(KGH1), .KGH2(KGH2), .KGH3(KGH3), .KGH4(KGH4),
        .KGH5(KGH5), .KGH6(KGH6), .KGH7(KGH7), .CA_U(CA_U), .CB_U(CB_U), .CXF_U(CXF_U),
        .CD_U(CD_U), .CE_U(CE_U), .CQOFF(CQOFF), .CFA(CFA), .CFB(CFB), .CFAB(CFAB), .CHA(CHA),
        .CHB(CHB), .CHAB(CHAB), .CIN(CIN), .CW3(CW3), .CW4(CW4), .CW5(CW5), .A0_1(A0_1),
        .A0_2(A0_2), .GBW_1(GBW_1), .GBW_2(GBW_2), .T_SETTLE(T_SETTLE)
    ) dut (.clk(clk), .mode(mode), .f(f), .q(q), .vin(vin), .vout(vout));

    integer imode, icode, iq, fd, phases;
    real vstep, tstep, tstop, vin_row;
    reg [8*512-1:0] raw;

    function automatic real vin_at(input real t);
        return (t >= tstep + 1.0) ? vstep : 0.0;
    endfunction

    initial begin
        if (!$value$plusargs("mode=%d", imode)) imode = 0;
        if (!$value$plusargs("f=%d", icode)) icode = 7;
        if (!$value$plusargs("q=%d", iq)) iq = 16;
        if (!$value$plusargs("vstep=%f", vstep)) vstep = 0.1;
        if (!$value$plusargs("tstep_ns=%f", tstep)) tstep = 5000.0;
        if (!$value$plusargs("tstop_ns=%f", tstop)) tstop = 45000.0;
        if (!$value$plusargs("raw=%s", raw)) raw = "model.raw";
        mode = imode[1:0];
        f = icode[2:0];
        q = iq[4:0];
        phases = $rtoi(tstop / TH + 0.5);
        fd = $fopen(raw, "w");
        if (fd == 0) begin
            $display("flagic_model_run: can't write %0s", raw);
            $finish(1);
        end
        $fdisplay(fd, "Title: flagic_model mode %0d f %0d q %0d vstep %g", imode, icode, iq, vstep);
        $fdisplay(fd, "Date: (flagic_model_run)");
        $fdisplay(fd, "Plotname: Transient Analysis");
        $fdisplay(fd, "Flags: real");
        $fdisplay(fd, "No. Variables: 3");
        $fdisplay(fd, "No. Points: %0d", 2 * phases);
        $fdisplay(fd, "Variables:");
        $fdisplay(fd, "\t0\ttime\ttime");
        $fdisplay(fd, "\t1\tv(vout)\tvoltage");
        $fdisplay(fd, "\t2\tv(vin)\tvoltage");
        $fdisplay(fd, "Values:");
        #(tstep + 1.0) vin = vstep;        // VIN's step
    end

    // the clock: rises at t = 0, phase 1 while high
    initial begin
        #0 clk = 1'b1;
        forever #(TH) clk = ~clk;
    end

    // after each edge: the value of the phase that just ended, as two rows
    integer k = 0;
    real t0, t1;
    always @(posedge clk or negedge clk) begin
        if ($realtime > 0.0) begin
            #0.001;
            t0 = (k * TH + 2.0) * 1e-9;
            t1 = ((k + 1) * TH) * 1e-9;
            $fdisplay(fd, " %0d\t%.15e", 2 * k, t0);
            $fdisplay(fd, "\t%.15e", vout);
            $fdisplay(fd, "\t%.15e", vin_at(k * TH + 2.0));
            $fdisplay(fd, " %0d\t%.15e", 2 * k + 1, t1);
            $fdisplay(fd, "\t%.15e", vout);
            $fdisplay(fd, "\t%.15e", vin_at((k + 1) * TH));
            k = k + 1;
            if (k == phases) begin
                $fclose(fd);
                $display("model_beta_a1 = %.6g", dut.beta_a1);
                $display("model_beta_a2 = %.6g", dut.beta_a2);
                $display("model_settle_residual = %.6g", dut.residual_max);
                $finish;
            end
        end
    end
endmodule
