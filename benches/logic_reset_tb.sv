// ==============================================================================
// logic_reset_tb: balsa_logic outputs defined from reset, in Icarus
// ==============================================================================
// cases: each its own logic and converter (benches/logic_drive.sv, late delays),
// every register X at the start
//   0  power-up with PD low from X (DR-6): PD, BIASOK X, low at 2 ns, CLK running;
//      stage bits X until each stage's first decision; BIASOK high after three CLK risings
//   1  as 0 with CLK held low until 1 us: outputs defined with no clock edge
//   2  as 0, then a train, PD high three cycles (BIASOK low 20 ns after), PD low, BIASOK
//      high 151 ns later; then a 50 ns PD pulse that BIASOK does not follow
//   3  power-up with PD high from X: PD high, BIASOK low at 2 ns; PD low at 1.5 us
// judged: DOUT, DVALID, WAKE of every case from 1 ns after its reset (3 ns), at every CLK
// falling and every output move; an output unknown (X or Z) at any of them counts once
// prints: unknowns = N (at most 12)
`timescale 1ns/1ps
module reset_case #(parameter int CASE = 0) ();
    logic clk = 1'b0;
    logic pd = 1'bx, biasok = 1'bx;
    logic g, clkl;
    logic [5:0] bh, bl;
    logic [2:0] th;
    int nfall;
    logic [7:0] dout;
    logic dvalid, wake;
    bit clk_on = (CASE != 1);

    logic_drive #(.NS(64)) drv (.clk(clk), .pd(pd), .g(g), .clkl(clkl), .bh(bh), .bl(bl),
                                .th(th), .nfall(nfall));
    balsa_logic dut (.clk(clkl), .pd(pd), .biasok(biasok), .bh(bh), .bl(bl), .th(th),
                     .dout(dout), .dvalid(dvalid), .wake(wake));

    initial begin
        #10;
        forever begin
            if (clk_on) clk = 1'b1;
            #165;
            clk = 1'b0;
            #165;
        end
    end

    bit judge = 0;                           // from 1 ns after reset
    int bad_dout = 0, bad_dvalid = 0, bad_wake = 0;   // 0 or 1 each
    int checks = 0;
    task automatic look(input string at);
        if (judge) begin
            checks += 3;
            if ($isunknown(dout) && !bad_dout) begin
                bad_dout = 1; $display("case %0d: DOUT %b at %0.3f ns (%s)", CASE, dout, $realtime, at);
            end
            if ($isunknown(dvalid) && !bad_dvalid) begin
                bad_dvalid = 1; $display("case %0d: DVALID %b at %0.3f ns (%s)", CASE, dvalid, $realtime, at);
            end
            if ($isunknown(wake) && !bad_wake) begin
                bad_wake = 1; $display("case %0d: WAKE %b at %0.3f ns (%s)", CASE, wake, $realtime, at);
            end
        end
    endtask
    always @(negedge clk) look("CLK falling");
    always @(dout or dvalid or wake) look("output move");

    integer rseed = 11 + CASE;
    initial begin
        drv.mode = 1;
        drv.t_lr = 0.810; drv.t_lf = 1.007;
        drv.t_clr_min = 2.53; drv.t_clr_max = 5.59; drv.t_dec_min = 2.53; drv.t_dec_max = 35.0;
        // random codes; each stage's bits stay X until its first decision
        for (int n = 0; n < 64; n++) begin
            for (int k = 1; k <= 6; k++) drv.dk[n][k] = $unsigned($random(rseed)) % 3;
            drv.fl[n] = $unsigned($random(rseed)) % 4;
        end
        if (CASE == 3) begin
            #2 pd = 1'b1; biasok = 1'b0;
            #1 judge = 1; look("asleep after power-up");
            #1500 pd = 1'b0;
            #1 look("PD fell");
            #150 biasok = 1'b1;
            #(25 * 330);
        end else begin
            #2 pd = 1'b0; biasok = 1'b0;
            #1 judge = 1; look("power-up, reset");
            if (CASE == 1) begin
                #100 look("power-up, no clock edge yet");
                #897 clk_on = 1;
            end
            @(posedge clk); @(posedge clk); @(posedge clk);
            #50.3 biasok = 1'b1;
            if (CASE == 2) begin
                repeat (14) @(posedge clk);
                #101 pd = 1'b1;
                #1 look("PD rose");
                #19 biasok = 1'b0;
                #1 look("BIASOK fell asleep");
                repeat (3) @(posedge clk);
                #37 pd = 1'b0;
                #1 look("PD fell");
                #150 biasok = 1'b1;
                repeat (14) @(posedge clk);
                #40 pd = 1'b1;
                #1 look("short PD pulse");
                #49 pd = 1'b0;
            end
            #(25 * 330);
        end
    end
endmodule

module logic_reset_tb;
    reset_case #(.CASE(0)) c0 ();
    reset_case #(.CASE(1)) c1 ();
    reset_case #(.CASE(2)) c2 ();
    reset_case #(.CASE(3)) c3 ();
    initial begin
        #20000;
        $display("logic_reset_tb: %0d checks made", c0.checks + c1.checks + c2.checks + c3.checks);
        $display("unknowns = %0d", c0.bad_dout + c0.bad_dvalid + c0.bad_wake
                                 + c1.bad_dout + c1.bad_dvalid + c1.bad_wake
                                 + c2.bad_dout + c2.bad_dvalid + c2.bad_wake
                                 + c3.bad_dout + c3.bad_dvalid + c3.bad_wake);
        $finish;
    end
endmodule
