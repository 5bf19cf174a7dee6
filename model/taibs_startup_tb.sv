`timescale 1ns / 1ps

// Model start-up from zero into 100 pF and 3 uA, timed as the startup bench times the transistors
module taibs_startup_tb;

    real vdd = 1.8;
    real vref = 0.9;
    real fclk = 1e7;
    real period;
    real enabled;
    real reached = -1.0;
    real peak = 0.0;
    real last_time = 0.0;
    real last_rail = 0.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    real vboost;
    logic ready;

    taibs_top #(.CLOAD(100e-12), .ILOAD(3e-6)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .vref  (vref),
        .vdd   (vdd),
        .vboost(vboost),
        .ready (ready)
    );

    // Edges at the fixture's mid-swing times: clk rises at half a period,
    // rst_n at 101 ns and en at 201 ns.
    initial begin
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("fclk=%f", fclk));
        period = 1e9 / fclk;
        fork
            begin
                #(0.5 * period);
                forever begin
                    clk = 1'b1;
                    #(0.5 * period);
                    clk = 1'b0;
                    #(0.5 * period);
                end
            end
            begin
                #101 rst_n = 1'b1;
                #100 en = 1'b1;
                enabled = $realtime;
            end
        join_none
    end

    // crossing of 3.6 V, interpolated between rail updates
    always @(vboost) begin
        if (reached < 0.0 && last_rail < 3.6 && vboost >= 3.6)
            reached = last_time + ($realtime - last_time) * (3.6 - last_rail) / (vboost - last_rail);
        if (reached >= 0.0 && vboost > peak)
            peak = vboost;
        last_time = $realtime;
        last_rail = vboost;
    end

    // 3 us on into regulation for the peak, as the transistor bench does
    initial begin
        wait (reached >= 0.0);
        #3000;
        $display("t_start_us = %.4f", 1e-3 * (reached - enabled));
        $display("vout_peak = %.4f", peak);
        $display("ready = %0d", ready);
        $finish;
    end

    initial begin
        #100000;
        $fatal(1, "the rail did not reach 3.6 V within 100 us (%.3f V)", vboost);
    end

endmodule
