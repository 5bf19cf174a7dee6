// Clock gate and ready flag of the skip-mode loop. The comparator decides at
// every falling edge of clk, and a latch that is open while clk is low passes
// that decision to the next high phase, so one decision lets exactly one period
// pump or skip. Ready is set once the comparator has found the rail below its
// threshold and then above it, and is held until en or rst_n falls.
module taibs_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic below,
    output logic gclk,
    output logic ready
);

    logic run;
    logic pump;
    logic pass;
    logic armed;

    assign run  = en & rst_n;
    assign pump = en & below;

    // clock gate
    // Only rst_n clears the latch, on its own reset pin, so that gclk is known
    // in reset whatever clk does, and a release while clk is high finds the
    // latch closed. Yosys would fold that reset into the enable, where the
    // release races the latch closing, so synthesis gets the kit's latch.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlrtn_1 gate_latch (
        .D(pump), .GATE_N(clk), .RESET_B(rst_n), .Q(pass)
    );
`else
    always_latch
        if (!rst_n)
            pass = 1'b0;
        else if (!clk)
            pass = pump;
`endif

    assign gclk = clk & pass;

    // ready flag
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            armed <= 1'b0;
            ready <= 1'b0;
        end else begin
            if (below)
                armed <= 1'b1;
            if (armed && !below)
                ready <= 1'b1;
        end

endmodule
