// ==============================================================================
// logic_model_tb: balsa_logic fed by the model's stages, slow ramp
// ==============================================================================
// stages and flash: model/balsa_model.sv, balsa_stage.sv, balsa_flash.sv, ideal, noiseless
//   stage      residue 2 vs - d 0.5 V; trips +-125 mV; settled (tau 1 ns, 150 ns window)
//   flash      trips -250, 0, +250 mV on stage 6's residue
//   ideal code floor(vin / LSB) + 128 in 0..255; LSB = 1 V / 256; full scale -0.5..+0.5 V
// ramp: one sample a cycle from -0.5 V + LSB/8 in steps of LSB/4 (1,024 samples, every code
// four times, none on a code edge), set 10 ns after each CLK falling (stage 1 samples there)
// PD: high at 1 ns (registers X before), low at 700 ns with CLK low; BIASOK high
// checks at every CLK falling
//   DVALID high   DOUT within 1 LSB of the ideal code of the sample four CLK risings before
//   DVALID low    DOUT 0 (from the first CLK falling, 330 ns)
// at the end: DVALID codes of all but the first eight samples; every code 0..255 read
// prints: failures = N (added to the logic bench's by benches/logic.py)
`timescale 1ns/1ps
module logic_model_tb;
    localparam real LSB = 1.0 / 256.0;
    localparam int NSAMP = 1024;

    logic clk = 1'b0, pd = 1'b0, biasok = 1'b1;
    real vin = 0.0, dvdt = 0.0;
    logic [7:0] dout;
    logic dvalid, wake;

    balsa_model dut (.clk(clk), .pd(pd), .biasok(biasok), .vin(vin), .dvdt(dvdt),
                     .dout(dout), .dvalid(dvalid), .wake(wake));

    int failures = 0, checked = 0;
    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    function automatic int ideal(input real v);
        int c;
        c = $rtoi($floor(v / LSB)) + 128;
        return c < 0 ? 0 : (c > 255 ? 255 : c);
    endfunction

    // samples taken: vin at each falling edge of the gated clock
    real taken [0:NSAMP + 63];
    int nf = -1;
    always @(negedge dut.clkg) begin
        nf++;
        if (nf < NSAMP + 64) taken[nf] = vin;
    end
    int exp_idx = -1;
    always @(posedge dut.clkg) exp_idx = nf - 3;

    int seen [0:255];
    int first_valid = -1;
    always @(negedge clk) if (dvalid !== 1'b1) begin
        if (dout !== 8'd0) fail($sformatf("DOUT %b with DVALID %b", dout, dvalid));
    end else begin
        int want;
        checked++;
        if (first_valid < 0) first_valid = exp_idx;
        if (exp_idx < 0 || exp_idx >= NSAMP + 64) fail($sformatf("DVALID code of no ramp sample (%0d)", exp_idx));
        else begin
            want = ideal(taken[exp_idx]);
            if ($isunknown(dout) || (int'(dout) - want > 1) || (want - int'(dout) > 1))
                fail($sformatf("DOUT %0d, ideal %0d (sample %0d, vin %0.6f V)", dout, want, exp_idx, taken[exp_idx]));
            if (!$isunknown(dout)) seen[dout]++;
        end
    end

    initial begin
        dut.s1.set_params(2.0, 0.5, 0.0, 0.0, 1.0, 100.0, 0.125, -0.125, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 150.0);
        dut.s2.set_params(2.0, 0.5, 0.0, 0.0, 1.0, 100.0, 0.125, -0.125, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 150.0);
        dut.s3.set_params(2.0, 0.5, 0.0, 0.0, 1.0, 100.0, 0.125, -0.125, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 150.0);
        dut.s4.set_params(2.0, 0.5, 0.0, 0.0, 1.0, 100.0, 0.125, -0.125, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 150.0);
        dut.s5.set_params(2.0, 0.5, 0.0, 0.0, 1.0, 100.0, 0.125, -0.125, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 150.0);
        dut.s6.set_params(2.0, 0.5, 0.0, 0.0, 1.0, 100.0, 0.125, -0.125, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 150.0);
        dut.fl.set_trips(-0.25, 0.0, 0.25);
        for (int c = 0; c < 256; c++) seen[c] = 0;
        vin = -0.5 + LSB / 8.0;
        #1 pd = 1'b1;                            // PD's edge resets the logic (registers X before)
        #699 pd = 1'b0;                          // 700 ns: CLK low (it rises at 165 + 330 k ns)
        for (int s = 0; s < NSAMP + 8; s++) begin
            @(negedge clk);
            #10 vin = -0.5 + LSB / 8.0 + (nf + 1) * LSB / 4.0;
            if (vin > 0.5) vin = 0.5 - LSB / 8.0;
        end
        if (first_valid < 0 || first_valid > 8)
            fail($sformatf("first DVALID code of sample %0d", first_valid));
        if (checked < NSAMP - 8) fail($sformatf("only %0d DVALID codes", checked));
        for (int c = 0; c < 256; c++) if (seen[c] == 0) fail($sformatf("code %0d never read", c));
        $display("logic_model_tb: %0d DVALID codes checked, the first of sample %0d", checked, first_valid);
        $display("failures = %0d", failures);
        $finish;
    end

    always #165 clk = ~clk;
endmodule
