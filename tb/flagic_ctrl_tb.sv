// flagic_ctrl_tb: the self-checking bench of the control logic around the filter's model.
//
// flagic_ctrl drives model/flagic_model.sv through a stand-in of the level shifters (code bit i
// reaches the model LS_SKEW * i ns late: the skew that the design review's lesser finding is
// about). The bus clock runs at 10 MHz, 0.03 % slow against CLK (1 MHz), so that its phase against
// CLK slides through every value during the run. Checks, each counted in `failures`:
//   reset   the pins and the register hold band-pass, F = 7, Q = 16 after reset, nothing pending;
//   timing  every change of a pin, as the model sees it, falls while CLK is high, WIN_LO to WIN_HI
//           ns after CLK rose (the chosen point, mid phase 1: 200 to 300 ns, plus the skew), and
//           no pin changes twice in one CLK period; writes are placed at many points of CLK,
//           near both edges too, and back to back;
//   value   each write reaches the pins unchanged within two CLK periods, the register reads it
//           back, and a value overwritten before its apply point never reaches the pins;
//   stopped with CLK stopped the pins keep their codes and the write stays pending;
//   release reset released at 22 points of CLK's period, CLK high (11) and low (11), each
//           followed at once by two writes: the pins and the register hold the reset codes
//           until the first write, each write reaches the pins, and the timing checks above
//           hold for every change (a CLK high at release is no rising edge);
//   dc      a 100 mV step in each mode at F = 7, Q = 16: the settled gain is 1 in low-pass and
//           notch, 0 in band-pass and high-pass (mode table, architecture);
//   f0      band-pass step at every F code: the ringing's frequency from its zero crossings is
//           f0 = 2.5 kHz x (F + 1) times sqrt(1 - 1/(4 Q^2)) (Q = 4) within F0_TOL;
//   f0 gain tones at F = 7 at the measured f0: band-pass gain 2 (1.6 to 2.2: the model's losses
//           take about 10 %), low-pass and high-pass gain Q (3 to 5.5 at Q code 16), the two
//           within 10 % of each other, notch below 0.3 (the model's zero lies about 2 % below
//           its poles, -16 dB at the poles' f0; the depth is the modes bench's to judge). Each
//           bound lies far from what any other mode gives at f0 (1.6 to 5.5 against 0.3);
//   q codes low-pass gain at f0 for Q codes 0, 16, 31: Q falls with the code, 1/Q linear in the
//           code within 3 %.
// Prints `failures = N`; each failed check prints a line beginning with FAIL.
`timescale 1ns / 1ps
module flagic_ctrl_tb;
    localparam real TCLK = 1000.0;       // CLK: 1 MHz, 50 %
    localparam real TBUS = 100.03;       // bus clock, 10 MHz, slides against CLK
    localparam real LS_SKEW = 2.0;       // ns a code bit: 0 to 18 ns across the ten bits
    localparam real WIN_LO = 190.0;      // ns after CLK rises: earliest allowed pin change
    localparam real WIN_HI = 330.0;      // latest (300 ns + the skew + margin)
    // relative tolerance of f0: a wrong F bit moves f0 by 12.5 % at least (F = 6 against 7); the
    // model's f0 lies up to 3.4 % above the nominal one at F = 0 (the drawn FBR's conductance
    // over the codes, tt), so 5 %
    localparam real F0_TOL = 0.05;
    localparam real PI = 3.141592653589793;

    // ---- clocks, bus, logic ------------------------------------------------------------------
    logic pclk = 1'b0, clk = 1'b0, clk_run = 1'b1;
    logic rst_n = 1'b0, wr = 1'b0;
    logic [9:0] wdata = '0;
    wire  [9:0] rdata;
    wire        pending;
    wire  [1:0] mode;
    wire  [2:0] f;
    wire  [4:0] q;
    always #(TBUS / 2.0) pclk = ~pclk;
    always begin
        #(TCLK / 2.0);
        if (clk_run || clk) clk = ~clk;   // a stop holds CLK low
    end

    flagic_ctrl dut (.pclk(pclk), .rst_n(rst_n), .wr(wr), .wdata(wdata), .rdata(rdata),
                     .pending(pending), .clk_filt(clk), .mode(mode), .f(f), .q(q));

    // ---- the level shifters' skew, then the model ----------------------------------------------
    wire [9:0] codes = {q, f, mode};
    wire [9:0] pins;
    genvar gi;
    generate
        for (gi = 0; gi < 10; gi++) begin : g_ls
            assign #(LS_SKEW * gi) pins[gi] = codes[gi];
        end
    endgenerate

    real vin = 0.0;
    real vout;
    flagic_model model (.clk(clk), .mode(pins[1:0]), .f(pins[4:2]), .q(pins[9:5]),
                        .vin(vin), .vout(vout));

    // ---- checks ------------------------------------------------------------------------------
    integer failures = 0, checks = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // timing monitor: each pin change against the last rising edge of CLK
    realtime t_rise = -1.0e9;
    integer  period = 0;
    integer  changed_in[10];
    logic    monitor = 1'b0;
    integer  misplaced = 0, doubled = 0, nchanges = 0;
    real     dt_min = 1.0e9, dt_max = -1.0e9;
    always @(posedge clk) begin
        t_rise = $realtime;
        period++;
    end
    generate
        for (gi = 0; gi < 10; gi++) begin : g_mon
            always @(pins[gi]) if (monitor) begin
                realtime dt;
                dt = $realtime - t_rise;
                nchanges++;
                if (dt < dt_min) dt_min = dt;
                if (dt > dt_max) dt_max = dt;
                if (!(clk === 1'b1 && dt >= WIN_LO && dt <= WIN_HI)) begin
                    misplaced++;
                    $display("FAIL at %0.3f us: code bit %0d changed %0.1f ns after CLK rose (CLK %b), outside %0.0f to %0.0f ns",
                             $realtime / 1000.0, gi, dt, clk, WIN_LO, WIN_HI);
                end
                if (changed_in[gi] == period) begin
                    doubled++;
                    $display("FAIL at %0.3f us: code bit %0d changed twice in one CLK period", $realtime / 1000.0, gi);
                end
                changed_in[gi] = period;
            end
        end
    endgenerate

    // ---- stimulus and sampling, mid-phase (250 ns after each CLK edge) ------------------------
    // The model reads vin at the phase ends; the bench moves vin and reads vout half way between.
    integer  stim = 0;            // 0: vin = vdc; 1: tone
    real     vdc = 0.0, amp = 0.0, ftone = 0.0;
    realtime t0 = 0.0;
    logic    xing_on = 1'b0, corr_on = 1'b0;
    real     v_prev = 0.0, t_prev = 0.0;
    integer  nx = 0;
    real     tx[0:15];
    real     si, ci, so, co;
    integer  ncorr = 0;
    always @(clk) begin
        real t, ph;
        #(TCLK / 4.0);
        t = $realtime * 1.0e-9;
        if (stim == 1) vin = amp * $sin(2.0 * PI * ftone * (t - t0 * 1.0e-9));
        else           vin = vdc;
        if (xing_on && nx < 16 && ((v_prev < 0.0 && vout >= 0.0) || (v_prev > 0.0 && vout <= 0.0))) begin
            tx[nx] = t_prev + (t - t_prev) * v_prev / (v_prev - vout);
            nx++;
        end
        if (corr_on) begin
            ph = 2.0 * PI * ftone * (t - t0 * 1.0e-9);
            si += vin * $sin(ph);  ci += vin * $cos(ph);
            so += vout * $sin(ph); co += vout * $cos(ph);
            ncorr++;
        end
        v_prev = vout;
        t_prev = t;
    end

    // ---- bus tasks ---------------------------------------------------------------------------
    function automatic logic [9:0] word(input int m, input int fc, input int qc);
        return {qc[4:0], fc[2:0], m[1:0]};
    endfunction

    task automatic bus_write(input logic [9:0] value);
        @(negedge pclk);
        wr = 1'b1;
        wdata = value;
        @(negedge pclk);
        wr = 1'b0;
        wdata = 'x;               // an idle bus: the logic must not pick it up
    endtask

    // wait until the write has reached the pins (through the skew), and check it arrived whole
    task automatic await_applied(input logic [9:0] value, input string what);
        integer n;
        n = 0;
        while (pending === 1'b1 && n < 2 * 10 * 2 + 10) begin
            @(posedge pclk);
            n++;
        end
        #(LS_SKEW * 10 + 1);
        check(pending === 1'b0, {what, ": still pending two CLK periods after the write"});
        check(rdata === value, $sformatf("%s: register reads %h, wrote %h", what, rdata, value));
        check(pins === value, $sformatf("%s: pins %h, wrote %h", what, pins, value));
    endtask

    task automatic set_codes(input int m, input int fc, input int qc);
        bus_write(word(m, fc, qc));
        await_applied(word(m, fc, qc), $sformatf("program mode %0d F %0d Q %0d", m, fc, qc));
    endtask

    task automatic wait_us(input real us);
        #(us * 1000.0);
    endtask

    // ---- measurements --------------------------------------------------------------------------
    // settled output of a 100 mV step, relative to the step (6 time constants at F = 7, Q = 4)
    task automatic dc_gain(input int m, output real gain);
        set_codes(m, 7, 16);
        stim = 0; vdc = 0.0;
        wait_us(300.0);
        vdc = 0.1;
        wait_us(400.0);
        gain = vout / 0.1;
        vdc = 0.0;
    endtask

    // band-pass step: the ringing frequency from zero crossings 1 to 5 (two periods)
    task automatic ring_freq(input int fc, output real fr);
        real tmax, t_end;
        set_codes(0, 7, 16);        // the state decays fast at 20 kHz first
        stim = 0; vdc = 0.0;
        wait_us(300.0);
        set_codes(0, fc, 16);
        nx = 0; v_prev = 0.0;
        vdc = 0.1;
        xing_on = 1'b1;
        tmax = 3.0 * 1.0e3 / (2.5 * (fc + 1));     // us: three ringing periods at f0
        t_end = $realtime + tmax * 1000.0;
        while (nx < 5 && $realtime < t_end) @(posedge clk);
        xing_on = 1'b0;
        if (nx >= 5) fr = 2.0 / (tx[4] - tx[0]);
        else         fr = 0.0;
        vdc = 0.0;
    endtask

    // gain at ftone_hz: phasor ratio over ten tone periods after 400 us (6 time constants at
    // F = 7, Q = 4) of the tone
    task automatic tone_gain(input int m, input int qc, input real ftone_hz, output real gain);
        set_codes(m, 7, qc);
        stim = 0; vdc = 0.0;
        wait_us(100.0);
        ftone = ftone_hz; amp = 0.02; t0 = $realtime; stim = 1;
        wait_us(400.0);
        si = 0; ci = 0; so = 0; co = 0; ncorr = 0;
        corr_on = 1'b1;
        wait_us(10.0 / ftone_hz * 1.0e6);
        corr_on = 1'b0;
        stim = 0;
        gain = $sqrt(so * so + co * co) / $sqrt(si * si + ci * ci);
    endtask

    // ---- the run -----------------------------------------------------------------------------
    real g, gbp, glp, ghp, gn, fr, fr7, f0m, q0, q16, q31, lin;
    logic [9:0] held, a, b;
    integer k;
    initial begin
        for (k = 0; k < 10; k++) changed_in[k] = -1;

        // reset
        rst_n = 1'b0;
        #(3 * TBUS);
        rst_n = 1'b1;
        wait_us(3.0);
        check(pins === word(0, 7, 16), $sformatf("reset: pins %h, expected %h", pins, word(0, 7, 16)));
        check(rdata === word(0, 7, 16), $sformatf("reset: register %h", rdata));
        check(pending === 1'b0, "reset: a write is pending");
        monitor = 1'b1;

        // writes at many points of CLK, near both edges too
        for (k = 0; k < 20; k++) begin
            @(posedge clk);
            #(k * 50.0 + 3.0);
            a = word(k % 4, (k * 3) % 8, (k * 7 + 1) % 32);
            bus_write(a);
            await_applied(a, $sformatf("write %0d ns after CLK rose", k * 50 + 3));
        end
        // back to back: the second write, before the apply point, replaces the first
        @(posedge clk);
        #(600.0);
        held = pins;
        a = word(3, 1, 2);
        b = word(1, 6, 29);
        fork
            begin : watch
                forever @(pins) if (pins === a) begin
                    check(1'b0, "back to back: the overwritten value reached the pins");
                    disable watch;
                end
            end
            begin
                bus_write(a);
                bus_write(b);
                await_applied(b, "back to back");
            end
        join_any
        disable watch;
        // a stopped clock holds the codes; the write goes out once CLK runs again
        @(negedge clk);
        clk_run = 1'b0;
        held = pins;
        a = word(2, 2, 3);
        bus_write(a);
        wait_us(5.0);
        check(pins === held, "stopped CLK: the pins changed");
        check(pending === 1'b1, "stopped CLK: the write is not pending");
        clk_run = 1'b1;
        await_applied(a, "after CLK restarted");

        // reset released at points spread over CLK's period, 47 ns apart (so also at every
        // phase of pclk); each release followed by two writes
        for (k = 0; k < 22; k++) begin
            realtime t_rel;
            @(posedge clk);
            #(600.0);
            monitor = 1'b0;           // the reset sets the pins at once: no apply point
            rst_n = 1'b0;
            @(posedge clk);
            #(k * 47.0 + 5.0);
            t_rel = k * 47.0 + 5.0;
            rst_n = 1'b1;
            monitor = 1'b1;
            repeat (2) @(posedge pclk);
            check(pins === word(0, 7, 16) && rdata === word(0, 7, 16) && pending === 1'b0,
                  $sformatf("reset released %0.0f ns after CLK rose: pins %h, register %h, pending %b",
                            t_rel, pins, rdata, pending));
            a = word((k + 1) % 4, k % 8, (k * 5 + 3) % 32);
            if (a === word(0, 7, 16)) a = word(1, 7, 16);
            bus_write(a);
            await_applied(a, $sformatf("first write after reset released %0.0f ns after CLK rose", t_rel));
            b = ~a;
            bus_write(b);
            await_applied(b, $sformatf("second write after reset released %0.0f ns after CLK rose", t_rel));
        end

        // the filter in each mode through the registers (100 mV step, F = 7, Q code 16)
        dc_gain(0, g);
        $display("dc gain band-pass: %0.4f", g);
        check(g > -0.02 && g < 0.02, $sformatf("band-pass: DC gain %0.4f, expected 0", g));
        dc_gain(1, g);
        $display("dc gain low-pass: %0.4f", g);
        check(g > 0.98 && g < 1.02, $sformatf("low-pass: DC gain %0.4f, expected 1", g));
        dc_gain(2, g);
        $display("dc gain high-pass: %0.4f", g);
        check(g > -0.02 && g < 0.02, $sformatf("high-pass: DC gain %0.4f, expected 0", g));
        dc_gain(3, g);
        $display("dc gain notch: %0.4f", g);
        check(g > 0.98 && g < 1.02, $sformatf("notch: DC gain %0.4f, expected 1", g));

        // f0 at every F code: band-pass ringing
        for (k = 0; k < 8; k++) begin
            real fexp;
            ring_freq(k, fr);
            fexp = 2500.0 * (k + 1) * $sqrt(1.0 - 1.0 / 64.0);
            $display("F %0d: ringing %0.1f Hz, expected %0.1f Hz (%+0.2f %%)", k, fr, fexp,
                     100.0 * (fr / fexp - 1.0));
            check(fr > fexp * (1.0 - F0_TOL) && fr < fexp * (1.0 + F0_TOL),
                  $sformatf("F %0d: ringing at %0.1f Hz, expected %0.1f Hz +/- %0.0f %%", k, fr,
                            fexp, 100.0 * F0_TOL));
            if (k == 7) fr7 = fr;
        end

        // gains at f0 (F = 7, the measured f0), each mode
        f0m = fr7 / $sqrt(1.0 - 1.0 / 64.0);
        tone_gain(0, 16, f0m, gbp);
        tone_gain(1, 16, f0m, glp);
        tone_gain(2, 16, f0m, ghp);
        tone_gain(3, 16, f0m, gn);
        $display("gain at f0 (%0.1f Hz): band-pass %0.3f, low-pass %0.3f, high-pass %0.3f, notch %0.4f",
                 f0m, gbp, glp, ghp, gn);
        check(gbp > 1.6 && gbp < 2.2, $sformatf("band-pass: gain at f0 %0.3f, expected 2 (1.6 to 2.2)", gbp));
        check(glp > 3.0 && glp < 5.5, $sformatf("low-pass: gain at f0 %0.3f, expected Q (3 to 5.5)", glp));
        check(ghp > 3.0 && ghp < 5.5, $sformatf("high-pass: gain at f0 %0.3f, expected Q (3 to 5.5)", ghp));
        check(ghp / glp > 0.9 && ghp / glp < 1.1,
              $sformatf("high-pass and low-pass gains at f0 differ: %0.3f, %0.3f", ghp, glp));
        check(gn < 0.3, $sformatf("notch: gain at f0 %0.4f, expected below 0.3", gn));

        // Q codes: low-pass gain at f0 is Q; 1/Q linear in the code
        q16 = glp;
        tone_gain(1, 0, f0m, q0);
        tone_gain(1, 31, f0m, q31);
        lin = 1.0 / q0 + 16.0 / 31.0 * (1.0 / q31 - 1.0 / q0);
        $display("Q at codes 0, 16, 31: %0.3f, %0.3f, %0.3f; 1/Q(16) against the line: %+0.2f %%",
                 q0, q16, q31, 100.0 * (lin * q16 - 1.0));
        check(q0 > q16 && q16 > q31, "Q does not fall with the code");
        check(lin * q16 > 0.97 && lin * q16 < 1.03,
              $sformatf("1/Q off the line through codes 0 and 31 by %0.2f %% at code 16", 100.0 * (lin * q16 - 1.0)));

        $display("pin changes: %0d, %0.1f to %0.1f ns after CLK rose", nchanges, dt_min, dt_max);
        check(nchanges > 0, "no pin change was seen");
        check(misplaced == 0, $sformatf("%0d code changes outside the chosen point", misplaced));
        check(doubled == 0, $sformatf("%0d code bits changed twice in one CLK period", doubled));
        $display("checks: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a hung run fails too
    initial begin
        #(60.0e6);
        $display("FAIL: the bench did not finish within 60 ms");
        $display("failures = %0d", failures + 1);
        $finish;
    end
endmodule
