`timescale 1ns / 1ps

// Model mux switch sampling a full-scale sine at 1 MS/s onto its hold capacitor
module taibs_sample_tb;

    real vdd = 1.8;
    real rail = 3.96;
    real margin = 0.1;
    real step = 2.0;
    int count = 1024;
    int cycles = 97;
    string path = "samples.txt";

    localparam real PI = 3.14159265358979;
    localparam real PERIOD = 1000.0;
    localparam real WIDTH = 400.0;

    logic sample = 1'b0;
    real ain = 0.0;
    real aout;
    real frequency;
    int file;

    taibs_muxsw #(.CHOLD(2e-12)) dut (
        .vboost(rail),
        .sample(sample),
        .ain   (ain),
        .aout  (aout)
    );

    initial begin
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("vboost=%f", rail));
        void'($value$plusargs("count=%d", count));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("samples=%s", path));
        frequency = cycles / (count * PERIOD);
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
    end

    function automatic real sine(input real time_ns);
        return 0.5 * vdd + (0.5 * vdd - margin) * $sin(2.0 * PI * frequency * time_ns);
    endfunction

    // One pulse a microsecond, the first one a warm-up. The input moves on a
    // 2 ns grid while the switch is closed, and its last step and the opening
    // edge are set together, so that each sample holds the tracking error alone.
    initial begin
        #(PERIOD);
        for (int n = 0; n <= count; n++) begin
            ain = sine($realtime);
            sample = 1'b1;
            repeat (int'(WIDTH / step)) begin
                #(step);
                ain = sine($realtime);
            end
            sample = 1'b0;
            #1;
            if (n > 0)
                $fdisplay(file, "%.12e", aout);
            #(PERIOD - WIDTH - 1.0);
        end
        $fclose(file);
        $finish;
    end

endmodule
