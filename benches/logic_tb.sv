// ==============================================================================
// logic_tb: balsa_logic in the converter's timing, self-checking
// ==============================================================================
// converter around the logic: benches/logic_drive.sv, CLK 330 ns
// delays: flow/delays.sp, own signoff sim runs, schematic
//                            ff_1v98_125   ss_1v62_m40
//   CLKL rising after CLK       0.385         0.810 ns
//   CLKL falling after CLK      0.551         1.007 ns
//   code bits clear             2.53          5.59 ns    earliest move; latest clear
//   code bits set               clear to 35 ns           DL1 at 29.67 ns (ss_1v62_m40) + 5 ns
// The 5 ns after DL1 is an allowance for the stage logic, not measured: every decision of
// those runs came before its deadline, the latest at 8.41 ns.
//
// parts
//   1  power-up with PD low from X (DR-6): registers X, BIASOK low, then high
//   2  every stage combination (d_k 0..2, flash 0..3: 2,916) in five passes: early delays and
//      late delays, each with fast and slow CLKL, and drawn delays (fixed seed); each code
//      checked once at its latency against sum d_k 2^(7-k) + f
//   3  PD pulses in a running train: PD rising at six phases of CLK, falling at seven; BIASOK
//      rising 100 ns before PD falls and 43, 151, 407 ns after; a 50 ns PD pulse in CLK high
//      that BIASOK does not follow; a BIASOK dip with PD low
// model-fed ramp: benches/logic_model_tb.sv
//
// checks; edge = CLKL rising edges since reset (PD or !BIASOK) last ended
//   CLK falling      DVALID high exactly from edge 7 (2 synchroniser + DVALID_EDGES 5);
//                    DVALID high: DOUT the code of the sample four CLKL risings before;
//                    DVALID low: DOUT 0
//   reset start      10 ps later: DOUT 0, DVALID low, WAKE high
//   DVALID move      rises only at edge 7; falls only in reset
//   DOUT move        in reset: to 0 only; else only at a CLKL rising with DVALID high after it
//   WAKE move        rises only in reset; falls only at edge 3
// prints: failures = N
`timescale 1ns/1ps
module logic_tb;
    localparam int NS = 40000;
    localparam real T = 330.0;

    logic clk = 1'b0;
    logic pd = 1'bx, biasok = 1'bx;
    logic g, clkl;
    logic [5:0] bh, bl;
    logic [2:0] th;
    int nfall;
    logic [7:0] dout;
    logic dvalid, wake;

    logic_drive #(.NS(NS)) drv (.clk(clk), .pd(pd), .g(g), .clkl(clkl), .bh(bh), .bl(bl),
                                .th(th), .nfall(nfall));
    balsa_logic dut (.clk(clkl), .pd(pd), .biasok(biasok), .bh(bh), .bl(bl), .th(th),
                     .dout(dout), .dvalid(dvalid), .wake(wake));

    // CLK: rising at 10 + 330 k ns, falling 165 ns later
    initial begin
        #10;
        forever begin clk = 1'b1; #(T / 2); clk = 1'b0; #(T / 2); end
    end

    int failures = 0;
    int checks = 0;
    task automatic fail(input string what);
        failures++;
        if (failures <= 40) $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // ---- expected codes ----
    int expc [0:NS-1];
    int seen [0:NS-1];
    integer rseed = 20261221;
    task automatic set_sample(input int n, input int d1, d2, d3, d4, d5, d6, f);
        drv.dk[n][1] = d1; drv.dk[n][2] = d2; drv.dk[n][3] = d3;
        drv.dk[n][4] = d4; drv.dk[n][5] = d5; drv.dk[n][6] = d6;
        drv.fl[n] = f;
        expc[n] = d1 * 64 + d2 * 32 + d3 * 16 + d4 * 8 + d5 * 4 + d6 * 2 + f;
    endtask
    task automatic set_random(input int n);
        set_sample(n, $unsigned($random(rseed)) % 3, $unsigned($random(rseed)) % 3,
                   $unsigned($random(rseed)) % 3, $unsigned($random(rseed)) % 3,
                   $unsigned($random(rseed)) % 3, $unsigned($random(rseed)) % 3,
                   $unsigned($random(rseed)) % 4);
    endtask

    // ---- the bench's own model of reset, release and the edge count ----
    logic arst;
    assign arst = (pd !== 1'b0) || (biasok !== 1'b1);
    int rel = 0;                 // CLKL rising edges since the reset last ended
    realtime t_rise = -1.0;      // latest CLKL rising edge
    realtime t_release = -1.0;
    int exp_n = -1;              // sample whose code DOUT should carry after the latest edge
    logic exp_valid = 1'b0;

    always @(negedge arst) begin
        t_release = $realtime;
        if ($realtime - t_rise < 0.5)
            fail("bench: reset released within 0.5 ns after a CLKL edge (ambiguous count)");
    end
    always @(posedge arst) begin
        rel = 0;
        exp_valid = 1'b0;
        #0.01;
        checks++;
        if (dout !== 8'd0 || dvalid !== 1'b0 || wake !== 1'b1)
            fail($sformatf("in reset: dout %b dvalid %b wake %b", dout, dvalid, wake));
    end
    always @(posedge pd) begin
        #0.01;
        checks++;
        if (dout !== 8'd0 || dvalid !== 1'b0) fail("DOUT not 0 or DVALID not low at once after PD rose");
    end
    always @(posedge clkl) begin
        t_rise = $realtime;
        if (!arst) begin
            if (t_release >= 0 && $realtime - t_release < 0.5)
                fail("bench: CLKL edge within 0.5 ns after the reset's release (ambiguous count)");
            rel++;
        end
        exp_valid = !arst && rel >= 7;
        exp_n = nfall - 3;
    end

    // ---- the reader: at CLK falling ----
    always @(negedge clk) if ($realtime > 1.0) begin
        checks++;
        if (dvalid !== exp_valid)
            fail($sformatf("DVALID %b, expected %b (%0d CLKL edges after release)", dvalid, exp_valid, rel));
        else if (exp_valid) begin
            checks++;
            if (exp_n < 0 || exp_n >= NS || dout !== expc[exp_n][7:0])
                fail($sformatf("DOUT %0d, expected %0d (sample %0d)", dout, expc[exp_n], exp_n));
            else seen[exp_n]++;
        end else if (dout !== 8'd0)
            fail($sformatf("DOUT %b with DVALID low", dout));
    end

    // ---- the contract on every output move ----
    always @(dvalid) if ($realtime > 1.0) begin
        checks++;
        if (dvalid === 1'b1) begin
            if ($realtime != t_rise || rel != 7)
                fail($sformatf("DVALID rose off the 7th CLKL edge after release (edge %0d)", rel));
        end else if (!arst)
            fail("DVALID fell outside reset");
    end
    always @(dout) if ($realtime > 1.0) begin
        checks++;
        if (arst) begin
            if (dout !== 8'd0) fail($sformatf("DOUT moved to %b in reset", dout));
        end else if (!($realtime == t_rise && exp_valid))
            fail($sformatf("DOUT moved to %0d off a valid CLKL edge", dout));
    end
    always @(wake) if ($realtime > 1.0) begin
        checks++;
        if (wake === 1'b1) begin
            if (!arst) fail("WAKE rose outside reset");
        end else if (!($realtime == t_rise && rel == 3))
            fail($sformatf("WAKE fell off the 3rd CLKL edge after release (edge %0d)", rel));
    end

    // ---- stimulus ----
    task automatic at_phase(input real ph);   // ph ns after the next CLK rising edge
        @(posedge clk);
        #(ph);
    endtask
    task automatic set_timing(input int mode, input bit slow_clkl);
        drv.mode = mode;
        drv.t_lr = slow_clkl ? 0.810 : 0.385;
        drv.t_lf = slow_clkl ? 1.007 : 0.551;
    endtask

    localparam int NCOMB = 2916;
    localparam int S0 = 16;              // first sample of the first pass
    localparam int GAP = 4;              // samples between passes (decided partly at each's timing)
    localparam int NPASS = 5;
    int pass_mode [0:NPASS-1];
    bit pass_slow [0:NPASS-1];
    real rise_ph [0:5];          // PD rising, ns after CLK rising
    real fall_ph [0:6];          // PD falling, ns after CLK rising
    real bias_dl [0:3];          // BIASOK rising after PD falls (negative: before)
    int scen_start, base, missed, i;

    initial begin
        pass_mode = '{0, 0, 1, 1, 2};
        pass_slow = '{0, 1, 0, 1, 1};
        rise_ph = '{0.2, 80.0, 164.5, 165.3, 250.0, 329.5};
        fall_ph = '{0.3, 37.0, 101.0, 163.0, 166.7, 230.0, 329.6};
        bias_dl = '{-100.0, 43.0, 151.0, 407.0};
        drv.t_clr_min = 2.53; drv.t_clr_max = 5.59;
        drv.t_dec_min = 2.53; drv.t_dec_max = 35.0;
        drv.seed = 7;
        set_timing(0, 0);
        for (int n = 0; n < NS; n++) begin seen[n] = 0; expc[n] = -1; end
        for (int n = 0; n < S0; n++) set_random(n);
        for (int p = 0; p < NPASS; p++) begin
            base = S0 + p * (NCOMB + GAP);
            for (int c = 0; c < NCOMB; c++)
                set_sample(base + c, c / 972 % 3, c / 324 % 3, c / 108 % 3, c / 36 % 3,
                           c / 12 % 3, c / 4 % 3, c % 4);
            for (int c = NCOMB; c < NCOMB + GAP; c++) set_random(base + c);
        end
        scen_start = S0 + NPASS * (NCOMB + GAP);
        for (int n = scen_start; n < NS; n++) set_random(n);

        // 1. power-up with PD low from X (DR-6): registers X; PD and BIASOK leave X low
        #2;
        pd = 1'b0; biasok = 1'b0;
        #1;
        checks++;
        if (dout !== 8'd0 || dvalid !== 1'b0 || wake !== 1'b1)
            fail($sformatf("power-up: dout %b dvalid %b wake %b", dout, dvalid, wake));
        #1097.3 biasok = 1'b1;     // 1100.3 ns: bias up after three CLK rising edges

        // 2. the combinations, pass by pass
        for (int p = 0; p < NPASS; p++) begin
            base = S0 + p * (NCOMB + GAP);
            wait (nfall == base - 1);
            set_timing(pass_mode[p], pass_slow[p]);
        end
        wait (nfall == scen_start - 1);
        set_timing(2, 1);

        // 3. PD pulses in the train
        begin
            i = 0;
            for (int a = 0; a < 7; a++)
                for (int b = 0; b < 4; b++) begin
                    set_timing(i % 3 == 2 ? 2 : i % 2, i % 2);
                    at_phase(rise_ph[i % 6]);
                    pd = 1'b1;
                    #20 biasok = 1'b0;             // the bias cell pulls BIASOK low asleep
                    repeat (3) @(posedge clk);
                    at_phase(fall_ph[a]);
                    if (bias_dl[b] < 0) begin
                        #(bias_dl[b] + T) biasok = 1'b1;   // wait then rise 100 ns before PD falls
                        #(-bias_dl[b]) pd = 1'b0;
                    end else begin
                        pd = 1'b0;
                        #(bias_dl[b]) biasok = 1'b1;
                    end
                    repeat (14) @(posedge clk);
                    i++;
                end
            // a 50 ns PD pulse inside CLK high: the clock is not stopped, BIASOK stays high
            at_phase(40.0); pd = 1'b1; #50 pd = 1'b0;
            repeat (12) @(posedge clk);
            // a dip of BIASOK with PD low (bias lost while awake): DVALID at once, DOUT to 0
            at_phase(200.0); biasok = 1'b0; #120 biasok = 1'b1;
            repeat (12) @(posedge clk);
        end

        // every combination of every pass checked once
        for (int p = 0; p < NPASS; p++) begin
            base = S0 + p * (NCOMB + GAP);
            missed = 0;
            for (int c = 0; c < NCOMB; c++) if (seen[base + c] != 1) missed++;
            if (missed) fail($sformatf("pass %0d: %0d combinations not checked once", p, missed));
        end
        $display("logic_tb: %0d checks made, %0d samples", checks, nfall + 1);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
