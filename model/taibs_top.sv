`timescale 1ns / 1ps

// Real-number model of TAIBS. The pump is a Thevenin source whose open-circuit
// voltage and output resistance follow the rail, both interpolated from tables
// fitted per corner, and the rail is stepped exactly at every clock edge. The
// comparator decides at each falling clk edge after its delay, and the RTL clock
// gate lets the next period pump or skip, one packet a decision. A behavioural
// missing-clock detector drives the controller's lost input. While en or rst_n
// is low or lost is high, the rail clamp empties the rail through its fitted
// current table, as taibs_railclamp does on the chip.
module taibs_top #(
    parameter real CLOAD = 100e-12,
    parameter real ILOAD = 0.0,
    parameter real LOST_NS = 1000.0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  real  vref,
    input  real  vdd,
    output real  vboost,
    output logic ready
);

    localparam int ROWS = 64;

    // Design estimates, used when no +params file is given: 3 VDD less 0.15 V
    // of switch losses, R = 1/(f C1) + 1/(f C2) with 5 pF at 10 MHz, the 10 : 44
    // divider of 90 kOhm units, a 5 ns strobe, and on the rail the divider's
    // 1.0 and 3.4 pF in series with So's drain, about 1 pF.
    real fit_supply = 1.8;
    real cout = 1e-12;
    real ratio = 10.0 / 44.0;
    real offset = 0.0;
    real delay = 5e-9;
    real rdivider = 3.96e6;
    real pump_level[ROWS];
    real pump_voc[ROWS];
    real pump_resistance[ROWS];
    int pump_rows = 2;
    real clamp_level[ROWS];
    real clamp_current[ROWS];
    int clamp_rows = 3;

    real iload = ILOAD;

    initial begin
        pump_level[0] = 0.0;
        pump_voc[0] = 5.25;
        pump_resistance[0] = 40e3;
        pump_level[1] = 4.0;
        pump_voc[1] = 5.25;
        pump_resistance[1] = 40e3;
        // the clamp, a 4/0.5 thick-oxide NMOS with its gate at VDD: about
        // 0.4 mA once the rail is above its 0.5 V saturation voltage
        clamp_level[0] = 0.0;
        clamp_current[0] = 0.0;
        clamp_level[1] = 0.5;
        clamp_current[1] = 0.4e-3;
        clamp_level[2] = 4.0;
        clamp_current[2] = 0.4e-3;
        read_parameters();
    end

    // parameter file
    task automatic read_parameters;
        string path, line, key;
        int file;
        real level, voc, resistance, current;
        int clamp_read;
        if (!$value$plusargs("params=%s", path))
            return;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "taibs_top: cannot open %s", path);
        pump_rows = 0;
        clamp_read = 0;
        while ($fgets(line, file)) begin
            if ($sscanf(line, "%s", key) != 1 || key.substr(0, 0) == "#")
                continue;
            if (key == "supply")
                void'($sscanf(line, "%s %f", key, fit_supply));
            else if (key == "cout")
                void'($sscanf(line, "%s %f", key, cout));
            else if (key == "ratio")
                void'($sscanf(line, "%s %f", key, ratio));
            else if (key == "offset")
                void'($sscanf(line, "%s %f", key, offset));
            else if (key == "delay")
                void'($sscanf(line, "%s %f", key, delay));
            else if (key == "rdivider")
                void'($sscanf(line, "%s %f", key, rdivider));
            else if (key == "pump") begin
                if ($sscanf(line, "%s %f %f %f", key, level, voc, resistance) != 4 || pump_rows == ROWS)
                    $fatal(1, "taibs_top: bad pump row in %s: %s", path, line);
                pump_level[pump_rows] = level;
                pump_voc[pump_rows] = voc;
                pump_resistance[pump_rows] = resistance;
                pump_rows++;
            end else if (key == "clamp") begin
                if ($sscanf(line, "%s %f %f", key, level, current) != 3 || clamp_read == ROWS
                        || (clamp_read > 0 && (level <= clamp_level[clamp_read - 1]
                                               || current < clamp_current[clamp_read - 1])))
                    $fatal(1, "taibs_top: bad clamp row in %s: %s", path, line);
                clamp_level[clamp_read] = level;
                clamp_current[clamp_read] = current;
                clamp_read++;
            end else if (key != "ron")
                $fatal(1, "taibs_top: unknown parameter %s in %s", key, path);
        end
        $fclose(file);
        if (pump_rows < 2)
            $fatal(1, "taibs_top: %s has fewer than two pump rows", path);
        if (clamp_read < 2)
            $fatal(1, "taibs_top: %s has fewer than two clamp rows", path);
        clamp_rows = clamp_read;
    endtask

    // pump tables against the rail
    // Rows are in rising rail order, and the ends hold flat beyond the table.
    function automatic real pump_lookup(input bit resistance, input real v);
        int i;
        real weight;
        if (v <= pump_level[0])
            return resistance ? pump_resistance[0] : pump_voc[0];
        for (i = 1; i < pump_rows; i++)
            if (v < pump_level[i]) begin
                weight = (v - pump_level[i - 1]) / (pump_level[i] - pump_level[i - 1]);
                return resistance
                    ? pump_resistance[i - 1] + weight * (pump_resistance[i] - pump_resistance[i - 1])
                    : pump_voc[i - 1] + weight * (pump_voc[i] - pump_voc[i - 1]);
            end
        return resistance ? pump_resistance[pump_rows - 1] : pump_voc[pump_rows - 1];
    endfunction

    // rail
    logic gclk;
    logic clamping;
    logic below = 1'b1;
    real rail = 0.0;
    real last_time = 0.0;
    real clk_rise = 0.0;
    real high_time = 1.0;
    real pump_end = 0.0;
    bit delivering = 1'b0;
    bit clamped = 1'b1;

    initial vboost = 0.0;

    // clamp table against the rail
    // Rows are in rising rail order with the current never falling, and the
    // ends hold flat beyond the table. Segment i runs from row i - 1 to row i;
    // segment 0 lies below the table and segment clamp_rows above it. The
    // segment taken at a row is the one that the rail moves into.
    function automatic int clamp_segment(input real v, input bit falling);
        int i;
        for (i = 0; i < clamp_rows; i++)
            if (falling ? v <= clamp_level[i] : v < clamp_level[i])
                return i;
        return clamp_rows;
    endfunction

    // the segment's current as a + b V: its slope b and its intercept a
    function automatic real clamp_slope(input int i);
        if (i == 0 || i == clamp_rows)
            return 0.0;
        return (clamp_current[i] - clamp_current[i - 1]) / (clamp_level[i] - clamp_level[i - 1]);
    endfunction

    function automatic real clamp_intercept(input int i);
        if (i == 0)
            return clamp_current[0];
        if (i == clamp_rows)
            return clamp_current[clamp_rows - 1];
        return clamp_current[i - 1] - clamp_slope(i) * clamp_level[i - 1];
    endfunction

    function automatic real clamp_at(input real v);
        int i;
        i = clamp_segment(v, 1'b1);
        return clamp_intercept(i) + clamp_slope(i) * v;
    endfunction

    // The rail obeys
    //     (CLOAD + cout) dV/dt = S - G V - Iclamp(V)
    // where G V - S is the current of the divider, the load and, while it
    // delivers, the pump, and Iclamp(V) = a + b V on each segment of the clamp
    // table while the clamp is on. On a segment that is linear, with
    //     V(t) = Vt + (V0 - Vt) exp(-t (G + b) / (CLOAD + cout)),
    //     Vt = (S - a) / (G + b),
    // so a step is taken exactly, segment by segment, and split at each row
    // that the rail crosses. The open-circuit voltage is scaled with the
    // supply from the one it was fitted at, and the switches block once the
    // rail is above it; the clamp's table stands as fitted, at the fit's
    // supply.
    task automatic settle(input real step, input bit pumping, input bit clamp_on);
        real voc, resistance, conductance, source, target, tau, left, through;
        real low, high, slope, intercept, boundary, net;
        int segment, segments;
        conductance = 1.0 / rdivider;
        source = -iload;
        if (pumping) begin
            voc = pump_lookup(1'b0, rail) * vdd / fit_supply;
            resistance = pump_lookup(1'b1, rail);
            // One period's charge lands in phase 1, half a period, so the
            // pump is R/2 while gclk is high and open while it is low.
            if (voc > rail) begin
                conductance += 2.0 / resistance;
                source += 2.0 * voc / resistance;
            end
        end
        left = step;
        segments = 0;
        while (left > 0.0) begin
            low = -1e9;
            high = 1e9;
            slope = 0.0;
            intercept = 0.0;
            if (clamp_on) begin
                net = source - conductance * rail - clamp_at(rail);
                if (rail <= 0.0 && net <= 0.0)
                    break;
                segment = clamp_segment(rail, net < 0.0);
                low = segment == 0 ? -1e9 : clamp_level[segment - 1];
                high = segment == clamp_rows ? 1e9 : clamp_level[segment];
                slope = clamp_slope(segment);
                intercept = clamp_intercept(segment);
            end
            target = (source - intercept) / (conductance + slope);
            tau = (CLOAD + cout) / (conductance + slope);
            boundary = target < rail ? low : high;
            if ((target < rail && target < boundary) || (target > rail && target > boundary)) begin
                through = tau * $ln((rail - target) / (boundary - target));
                if (through < left) begin
                    rail = boundary;
                    left -= through;
                    segments++;
                    if (segments > 4 * ROWS)
                        $fatal(1, "taibs_top: the rail crossed more than %0d clamp rows in one step", 4 * ROWS);
                    continue;
                end
            end
            rail = target + (rail - target) * $exp(-left / tau);
            left = 0.0;
        end
        if (rail < 0.0)
            rail = 0.0;
        vboost = rail;
    endtask

    // A packet lasts at most as long as the last high phase of clk, so that a
    // clock stopped high delivers one packet and no more.
    task automatic advance;
        real now, on;
        now = $realtime * 1e-9;
        if (now > last_time) begin
            on = 0.0;
            if (delivering && pump_end > last_time)
                on = (pump_end < now ? pump_end : now) - last_time;
            if (on > 0.0)
                settle(on, 1'b1, clamped);
            if (now - last_time > on)
                settle(now - last_time - on, 1'b0, clamped);
        end
        if (gclk === 1'b1 && !delivering)
            pump_end = now + high_time;
        last_time = now;
        delivering = (gclk === 1'b1);
        clamped = clamping;
    endtask

    // A bench changes the load through this task, so that the rail is
    // brought up to date under the old load first.
    task automatic set_load(input real current);
        advance();
        iload = current;
    endtask

    always @(gclk)
        advance();

    always @(posedge clk) begin
        advance();
        clk_rise = $realtime * 1e-9;
    end

    // comparator
    // The threshold carries the offset, taken at the tap as tap minus vref at
    // the trip point, so that it moves the rail by offset / ratio.
    always @(negedge clk) begin
        advance();
        high_time = $realtime * 1e-9 - clk_rise;
        below <= #(delay * 1e9) (rst_n !== 1'b1) || (rail < (vref + offset) / ratio);
    end

    // The comparator's latch is held at below during reset.
    always @(negedge rst_n)
        below <= 1'b1;

    // missing-clock detector
    // lost rises once clk has had no edge for LOST_NS, from time zero too,
    // and falls 1 ns after the next edge, the detector's own delay.
    logic lost = 1'b0;
    real last_edge = 0.0;

    task automatic watch_clock;
        fork
            begin
                #(LOST_NS);
                if ($realtime - last_edge >= LOST_NS)
                    lost = 1'b1;
            end
        join_none
    endtask

    initial watch_clock();

    always @(clk) begin
        last_edge = $realtime;
        lost <= #1 1'b0;
        watch_clock();
    end

    // rail clamp
    // On while en or rst_n is low or lost is high, as taibs_railclamp's gate.
    // With the clock stopped nothing else brings the rail up to date, so it
    // is stepped every CLAMP_STEP_NS until it is below CLAMP_EMPTY; each step
    // is exact, so the steps only set how often vboost is shown.
    localparam real CLAMP_STEP_NS = 10.0;
    localparam real CLAMP_EMPTY = 1e-3;

    assign clamping = !(en === 1'b1 && rst_n === 1'b1 && lost !== 1'b1);

    always @(clamping)
        advance();

    always begin
        wait (clamping && rail > CLAMP_EMPTY);
        #(CLAMP_STEP_NS) advance();
    end

    // clock gate and ready flag
    taibs_ctrl control (
        .clk  (clk),
        .rst_n(rst_n),
        .en   (en),
        .below(below),
        .lost (lost),
        .gclk (gclk),
        .ready(ready)
    );

endmodule
