// Self-checking bench of taibs_ctrl inside the model of taibs_top
`timescale 1ns / 1ps
`ifndef CTRL
`define CTRL ctrl
`endif

module taibs_logic_watch #(
    parameter string NAME = "",
    parameter real HIGH_NS = 50.0
) (
    input logic clk,
    input logic rst_n,
    input logic en,
    input logic below,
    input logic gclk,
    input logic ready,
    input real  vboost,
    input logic regulation
);

    int  failures = 0;
    int  pulses = 0;
    int  pumped = 0;
    int  skipped = 0;
    bit  pump_expected = 0;
    real rise_ns = 0.0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("%s at %0.1f ns: %s", NAME, $realtime, what);
    endtask

    // ready only on a regulated rail
    always @(posedge ready) begin
        $display("%s: ready rose at %.2f us with vboost at %.3f V", NAME, $realtime / 1000.0, vboost);
        if (vboost < 3.84)
            fail($sformatf("ready rose with vboost at %.3f V", vboost));
    end

    always @(posedge clk)
        if (ready === 1'b1 && vboost < 3.84)
            fail($sformatf("ready high with vboost at %.3f V", vboost));

    // ready held until en or rst_n falls
    always @(negedge ready)
        if (en && rst_n)
            fail("ready fell while enabled");

    always @(negedge en) begin
        #1;
        if (ready !== 1'b0)
            fail("ready not cleared 1 ns after en fell");
    end

    always @(negedge rst_n) begin
        #1;
        if (ready !== 1'b0)
            fail("ready not cleared 1 ns after rst_n fell");
    end

    // one packet for each decision
    always @(posedge clk)
        pump_expected = below === 1'b1 && en === 1'b1 && rst_n === 1'b1;

    always @(posedge gclk) begin
        pulses++;
        rise_ns = $realtime;
        if (clk !== 1'b1)
            fail("gclk rose while clk was low");
        if (en !== 1'b1 || rst_n !== 1'b1)
            fail("gclk pulsed with en or rst_n low");
    end

    // no glitch
    always @(negedge gclk)
        if ($realtime - rise_ns < HIGH_NS - 1.0)
            fail($sformatf("gclk pulse of %.2f ns", $realtime - rise_ns));

    always @(negedge clk) begin
        if (pulses != pump_expected)
            fail($sformatf("%0d gclk pulses for a decision to %s", pulses, pump_expected ? "pump" : "skip"));
        if (regulation) begin
            if (pump_expected)
                pumped++;
            else
                skipped++;
        end
        pulses = 0;
    end

    // known outputs once out of reset
    always @(clk)
        if (rst_n === 1'b1 && ($isunknown(gclk) || $isunknown(ready)))
            fail("gclk or ready unknown");

endmodule

module taibs_logic_tb;

    localparam real HALF_NS = 50.0;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic ramp_rst_n;
    logic regulation = 1'b0;
    real  vref = 0.9;
    real  vdd = 1.8;
    real  ramp_vdd = 0.0;
    real  vboost_idle, vboost_load, vboost_ramp;
    logic ready_idle, ready_load, ready_ramp;
    int   failures = 0;

    always #HALF_NS clk = !clk;

    // no load, the stated load, and the stated load from a VDD ramp
    taibs_top #(.ILOAD(0.0)) dut_idle (
        .clk, .rst_n, .en, .vref, .vdd, .vboost(vboost_idle), .ready(ready_idle)
    );
    taibs_top #(.ILOAD(3e-6)) dut_load (
        .clk, .rst_n, .en, .vref, .vdd, .vboost(vboost_load), .ready(ready_load)
    );
    taibs_top #(.ILOAD(3e-6)) dut_ramp (
        .clk, .rst_n(ramp_rst_n), .en(1'b1), .vref, .vdd(ramp_vdd), .vboost(vboost_ramp), .ready(ready_ramp)
    );

    taibs_logic_watch #(.NAME("no load")) watch_idle (
        .clk, .rst_n, .en, .below(dut_idle.`CTRL.below), .gclk(dut_idle.`CTRL.gclk),
        .ready(ready_idle), .vboost(vboost_idle), .regulation
    );
    taibs_logic_watch #(.NAME("3 uA")) watch_load (
        .clk, .rst_n, .en, .below(dut_load.`CTRL.below), .gclk(dut_load.`CTRL.gclk),
        .ready(ready_load), .vboost(vboost_load), .regulation
    );
    taibs_logic_watch #(.NAME("VDD ramp")) watch_ramp (
        .clk, .rst_n(ramp_rst_n), .en(1'b1), .below(dut_ramp.`CTRL.below), .gclk(dut_ramp.`CTRL.gclk),
        .ready(ready_ramp), .vboost(vboost_ramp), .regulation(1'b0)
    );

    task automatic check(input bit good, input string what);
        if (!good) begin
            failures++;
            $display("at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // VDD ramp, 0 to 1.8 V in 20 us
    // rst_n is released the moment VDD reaches 1.62 V, wherever clk is.
    initial
        while (ramp_vdd < 1.8) begin
            #10;
            ramp_vdd = ramp_vdd + 1.8 * 10.0 / 20000.0;
            if (ramp_vdd >= 1.62)
                ramp_rst_n = 1'b1;
        end

    // sequence, every step on a falling edge
    // The inputs start unknown, as at power-up, and are driven low at 1 ns, so
    // that the reset is an event for every register.
    initial begin
        #1 rst_n = 1'b0;
        en = 1'b0;
        ramp_rst_n = 1'b0;
        #499 rst_n = 1'b1;
        #500 en = 1'b1;

        #39000 regulation = 1'b1;
        #40000 regulation = 1'b0;
        check(ready_idle === 1'b1, "no load: ready low after 79 us");
        check(ready_load === 1'b1, "3 uA: ready low after 79 us");
        check(watch_idle.pumped > 0 && watch_idle.skipped > 0, "no load: no skip mode from 40 to 80 us");
        check(watch_load.pumped > 0 && watch_load.skipped > 0, "3 uA: no skip mode from 40 to 80 us");
        $display("periods pumped and skipped from 40 to 80 us: %0d and %0d with no load, %0d and %0d at 3 uA",
                 watch_idle.pumped, watch_idle.skipped, watch_load.pumped, watch_load.skipped);

        // en low for 5 us, then back into regulation
        en = 1'b0;
        #5000 en = 1'b1;
        #25000;
        check(ready_idle === 1'b1, "no load: ready low 25 us after en rose again");
        check(ready_load === 1'b1, "3 uA: ready low 25 us after en rose again");

        // reset
        rst_n = 1'b0;
        #1000;
        check(ready_ramp === 1'b1, "VDD ramp: ready low at the end");

        failures += watch_idle.failures + watch_load.failures + watch_ramp.failures;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
