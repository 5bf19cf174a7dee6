`timescale 1ns / 1ps

// Model start-up from zero into 100 pF and 3 uA, timed as the startup bench
// times the transistors, and then its restart: 3 us on in regulation en goes
// low for 1.5 us, and the time from en rising to 3.6 V is the restart time.
// The rail is already at 3.6 V or above when en rises if nothing emptied it,
// and the restart time is then 0.
module taibs_startup_tb;

    localparam real REGULATION_NS = 3000.0;
    localparam real EN_LOW_NS = 1500.0;

    real vdd = 1.8;
    real vref = 0.9;
    real fclk = 1e7;
    real period;
    real enabled;
    real reached = -1.0;
    real peak = 0.0;
    real en_fall = -1.0;
    real en_rise = -1.0;
    real restarted = -1.0;
    real ready_back = -1.0;
    real low_rail = 1e3;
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

    // crossings of 3.6 V, interpolated between rail updates, the peak in
    // regulation before en falls, and the lowest rail while en is low
    function automatic real crossing;
        return last_time + ($realtime - last_time) * (3.6 - last_rail) / (vboost - last_rail);
    endfunction

    always @(vboost) begin
        if (reached < 0.0 && last_rail < 3.6 && vboost >= 3.6)
            reached = crossing();
        if (reached >= 0.0 && en_fall < 0.0 && vboost > peak)
            peak = vboost;
        if (en_rise >= 0.0 && restarted < 0.0 && last_rail < 3.6 && vboost >= 3.6)
            restarted = crossing();
        if (en_fall >= 0.0 && en_rise < 0.0 && vboost < low_rail)
            low_rail = vboost;
        last_time = $realtime;
        last_rail = vboost;
    end

    always @(posedge ready)
        if (en_rise >= 0.0 && ready_back < 0.0)
            ready_back = $realtime;

    // 3 us on into regulation for the peak, as the transistor bench does,
    // then en low and high again 1 ns later, off the clock's edges
    initial begin
        wait (reached >= 0.0);
        #(REGULATION_NS);
        $display("t_start_us = %.4f", 1e-3 * (reached - enabled));
        $display("vout_peak = %.4f", peak);
        $display("ready = %0d", ready);
        #1;
        en = 1'b0;
        en_fall = $realtime;
        low_rail = vboost;
        #(EN_LOW_NS);
        if (vboost < low_rail)
            low_rail = vboost;
        en = 1'b1;
        en_rise = $realtime;
        if (vboost >= 3.6)
            restarted = en_rise;
        wait (restarted >= 0.0 && ready_back >= 0.0);
        $display("t_restart_us = %.4f", 1e-3 * (restarted - en_rise));
        $display("rail_min_en_low = %.4f", low_rail);
        $display("t_ready_back_us = %.4f", 1e-3 * (ready_back - en_rise));
        $finish;
    end

    initial begin
        #100000;
        if (reached < 0.0)
            $fatal(1, "the rail did not reach 3.6 V within 100 us (%.3f V)", vboost);
        $fatal(1, "no restart to 3.6 V with ready within 100 us (%.3f V)", vboost);
    end

endmodule
