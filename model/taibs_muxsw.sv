`timescale 1ns / 1ps

// Real-number model of the mux sampling switch: Ron(Vin) onto the hold capacitor
module taibs_muxsw #(
    parameter real CHOLD = 2e-12
) (
    input  real  vboost,
    input  logic sample,
    input  real  ain,
    output real  aout
);

    localparam int ROWS = 512;

    // Design estimate, used when no +params file is given: the 350 Ohm
    // target, flat over the input range.
    real ron_input[ROWS];
    real ron_value[ROWS];
    int ron_rows = 2;

    initial begin
        ron_input[0] = 0.0;
        ron_value[0] = 350.0;
        ron_input[1] = 2.0;
        ron_value[1] = 350.0;
        read_parameters();
    end

    // parameter file
    task automatic read_parameters;
        string path, line, key;
        int file;
        real input_level, resistance;
        if (!$value$plusargs("params=%s", path))
            return;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "taibs_muxsw: cannot open %s", path);
        ron_rows = 0;
        while ($fgets(line, file)) begin
            if ($sscanf(line, "%s", key) != 1 || key != "ron")
                continue;
            if ($sscanf(line, "%s %f %f", key, input_level, resistance) != 3 || ron_rows == ROWS)
                $fatal(1, "taibs_muxsw: bad ron row in %s: %s", path, line);
            ron_input[ron_rows] = input_level;
            ron_value[ron_rows] = resistance;
            ron_rows++;
        end
        $fclose(file);
        if (ron_rows < 2)
            $fatal(1, "taibs_muxsw: %s has fewer than two ron rows", path);
    endtask

    // Ron against the input, rows in rising input order, flat beyond the ends
    function automatic real resistance_at(input real v);
        int i;
        if (v <= ron_input[0])
            return ron_value[0];
        for (i = 1; i < ron_rows; i++)
            if (v < ron_input[i])
                return ron_value[i - 1] + (v - ron_input[i - 1]) / (ron_input[i] - ron_input[i - 1])
                    * (ron_value[i] - ron_value[i - 1]);
        return ron_value[ron_rows - 1];
    endfunction

    // hold capacitor
    // The input is taken as linear between its updates, and each step is the
    // exact first-order response to that ramp. Ron is fitted with the gate on
    // the regulated rail, so vboost itself does not enter.
    real held = 0.0;
    real last_time = 0.0;
    real last_input = 0.0;
    bit closed = 1'b0;

    initial aout = 0.0;

    task automatic track;
        real now, step, tau, slope;
        now = $realtime * 1e-9;
        step = now - last_time;
        if (closed && step > 0.0) begin
            tau = resistance_at(0.5 * (last_input + ain)) * CHOLD;
            slope = (ain - last_input) / step;
            held = ain - slope * tau + (held - last_input + slope * tau) * $exp(-step / tau);
            aout = held;
        end
        last_time = now;
        last_input = ain;
        closed = (sample === 1'b1);
    endtask

    always @(ain or sample)
        track();

endmodule
