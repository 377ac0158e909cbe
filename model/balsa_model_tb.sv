// ==============================================================================
// balsa_model_tb.sv: test top of the real-number model
// ==============================================================================
// Reads the parameters and input samples, wakes the converter, writes each DVALID code with the
// index of its input sample. Run by model/run.py.
//
// Plusargs:
//   +params=FILE  written by model/run.py:
//                   a comment line
//                   t_amp_ns T
//                   stage K g r vos v0 tau_ns slew cmp_hi cmp_lo noise_v a2 a3 tau_d tau_a1 tau_a2   (K = 1..6)
//                   flash T0 T1 T2
//                 (units in balsa_stage.sv and balsa_flash.sv)
//   +input=FILE   a line a sample: vin (V differential), dvdt (V/ns) at stage 1's sampling edge
//   +n=N          samples in FILE (checked)
//   +output=FILE  a line a code, "INDEX CODE", then "end COUNT"
//   +noise=0|1    the stages' noise draws off or on
//   +seed=S       noise seed; stage k draws from S * 8 + k
//   +trace=FILE   optional, stage 1 a sample: "INDEX vs d target vout"
//
// Timing: CLK 330 ns, first rising edge at 165 ns, BIASOK high. PD high from 1 ns (the edge
// resets the logic) for four cycles, falling while CLK is low; the gated clock then gives R1, F1,
// R2, ... The logic's first DVALID code is of the sample at F3 (FIRST_EDGE), registered at R7: the
// code read at F_m is of the sample at F_{m-4} (LATENCY). Earlier edges take sample 0
// (padding); codes before FIRST_EDGE are dropped and counted.
`timescale 1ns/1ps
module balsa_model_tb;
    localparam real HALF_NS = 165.0;
    localparam int FIRST_EDGE = 3;     // F3: the first sample with every OTA released
    localparam int LATENCY = 4;        // the code registered at R_{s+4} is of the sample at F_s
    localparam int ASLEEP_CYCLES = 4;

    logic clk = 1'b0, pd = 1'b0, biasok = 1'b1;
    real vin = 0.0, dvdt = 0.0;
    logic [7:0] dout;
    logic dvalid, wake;

    balsa_model dut (.clk(clk), .pd(pd), .biasok(biasok), .vin(vin), .dvdt(dvdt),
                     .dout(dout), .dvalid(dvalid), .wake(wake));

    always #(HALF_NS) clk = ~clk;

    string pfile, ifile, ofile, tfile;
    integer n, seed, noise, fo, ft;
    real xs [];
    real ss [];
    integer written = 0, dropped = 0;
    logic seen_valid = 1'b0;

    task automatic fail(input string what);
        $display("balsa_model_tb: %s", what);
        $fatal(1, "balsa_model_tb: %s", what);
    endtask

    task automatic read_params;
        integer fd, k, kk, got;
        string line;
        real t_amp, p [0:13], t0, t1, t2;
        fd = $fopen(pfile, "r");
        if (fd == 0) fail({"cannot open the parameter file ", pfile});
        got = $fgets(line, fd);                      // comment line
        if (got == 0) fail("parameter file: no header line");
        got = $fscanf(fd, " t_amp_ns %f", t_amp);
        if (got != 1) fail("parameter file: no t_amp_ns line");
        for (k = 1; k <= 6; k++) begin
            got = $fscanf(fd, " stage %d %f %f %f %f %f %f %f %f %f %f %f %f %f %f", kk,
                          p[0], p[1], p[2], p[3], p[4], p[5], p[6], p[7], p[8], p[9], p[10], p[11], p[12], p[13]);
            if (got != 15 || kk != k) fail($sformatf("parameter file: stage %0d's line unread (%0d fields)", k, got));
            case (k)
                1: dut.s1.set_params(p[0], p[1], p[2], p[3], p[4], p[5], p[6], p[7], p[8], p[9], p[10], p[11], p[12], p[13], t_amp);
                2: dut.s2.set_params(p[0], p[1], p[2], p[3], p[4], p[5], p[6], p[7], p[8], p[9], p[10], p[11], p[12], p[13], t_amp);
                3: dut.s3.set_params(p[0], p[1], p[2], p[3], p[4], p[5], p[6], p[7], p[8], p[9], p[10], p[11], p[12], p[13], t_amp);
                4: dut.s4.set_params(p[0], p[1], p[2], p[3], p[4], p[5], p[6], p[7], p[8], p[9], p[10], p[11], p[12], p[13], t_amp);
                5: dut.s5.set_params(p[0], p[1], p[2], p[3], p[4], p[5], p[6], p[7], p[8], p[9], p[10], p[11], p[12], p[13], t_amp);
                6: dut.s6.set_params(p[0], p[1], p[2], p[3], p[4], p[5], p[6], p[7], p[8], p[9], p[10], p[11], p[12], p[13], t_amp);
            endcase
        end
        got = $fscanf(fd, " flash %f %f %f", t0, t1, t2);
        if (got != 3) fail("parameter file: no flash line");
        dut.fl.set_trips(t0, t1, t2);
        $fclose(fd);
    endtask

    task automatic read_input;
        integer fd, k, got;
        real x, s;
        fd = $fopen(ifile, "r");
        if (fd == 0) fail({"cannot open the input file ", ifile});
        xs = new[n];
        ss = new[n];
        for (k = 0; k < n; k++) begin
            got = $fscanf(fd, " %f %f", x, s);
            if (got != 2) fail($sformatf("input file: sample %0d unread", k));
            xs[k] = x;
            ss[k] = s;
        end
        got = $fscanf(fd, " %f", x);
        if (got == 1) fail($sformatf("input file: more than %0d samples", n));
        $fclose(fd);
    endtask

    // stage 1's input for the sample taken at falling edge f (f = 1, 2, ...)
    task automatic apply(input integer f);
        integer i;
        i = f - FIRST_EDGE;
        if (i < 0) i = 0;
        if (i > n - 1) i = n - 1;
        vin = xs[i];
        dvdt = ss[i];
    endtask

    initial begin
        if (!$value$plusargs("params=%s", pfile)) fail("no +params=");
        if (!$value$plusargs("input=%s", ifile)) fail("no +input=");
        if (!$value$plusargs("output=%s", ofile)) fail("no +output=");
        if (!$value$plusargs("n=%d", n) || n < 1) fail("no +n= (at least one sample)");
        if (!$value$plusargs("noise=%d", noise)) fail("no +noise=");
        if (!$value$plusargs("seed=%d", seed)) fail("no +seed=");
        read_params();
        read_input();
        dut.s1.set_noise(noise != 0, seed * 8 + 1);
        dut.s2.set_noise(noise != 0, seed * 8 + 2);
        dut.s3.set_noise(noise != 0, seed * 8 + 3);
        dut.s4.set_noise(noise != 0, seed * 8 + 4);
        dut.s5.set_noise(noise != 0, seed * 8 + 5);
        dut.s6.set_noise(noise != 0, seed * 8 + 6);
        fo = $fopen(ofile, "w");
        if (fo == 0) fail({"cannot open the output file ", ofile});
        ft = 0;
        if ($value$plusargs("trace=%s", tfile)) begin
            ft = $fopen(tfile, "w");
            if (ft == 0) fail({"cannot open the trace file ", tfile});
        end
        apply(1);
        // asleep from 1 ns (an edge the logic's reset sees), awake with CLK low
        #1 pd = 1'b1;
        repeat (ASLEEP_CYCLES) @(negedge clk);
        #20 pd = 1'b0;
    end

    // the gated clock's edges after PD falls: R_m and F_m, m = 1, 2, ...
    integer nf = 0;
    always @(negedge dut.clkg) begin : falling
        integer idx;
        nf = nf + 1;
        // the code registered at R_nf is of the sample taken at F_(nf - LATENCY)
        idx = nf - LATENCY - FIRST_EDGE;
        if (dvalid === 1'b1) begin
            seen_valid = 1'b1;
            if ((^dout) === 1'bx) fail($sformatf("unknown DOUT at F%0d", nf));
            if (idx < 0) dropped = dropped + 1;
            else if (idx < n) begin
                $fdisplay(fo, "%0d %0d", idx, dout);
                written = written + 1;
            end
        end else if (seen_valid) fail($sformatf("DVALID fell at F%0d", nf));
        if (idx >= n - 1 && written == n) begin
            $fdisplay(fo, "end %0d", written);
            $fclose(fo);
            if (ft != 0) $fclose(ft);
            $display("balsa_model_tb: %0d codes written, %0d DVALID codes before the first sample dropped", written, dropped);
            $finish;
        end
        if (nf > n + FIRST_EDGE + LATENCY + 20) fail($sformatf("%0d codes after %0d cycles, %0d expected", written, nf, n));
        // trace stage 1, then the next sample
        #10;
        if (ft != 0 && nf >= FIRST_EDGE && nf - FIRST_EDGE < n)
            $fdisplay(ft, "%0d %.15e %0d %.15e %.15e", nf - FIRST_EDGE, dut.s1.vs_last, dut.s1.d_last,
                      dut.s1.target_last, dut.r1);
        apply(nf + 1);
    end
endmodule
