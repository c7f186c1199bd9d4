// ============================================================================
// sequencer.sv            skavco wake-up sequencer
// ============================================================================
`timescale 1ns / 1ps

module sequencer (
    input  logic pd,
    input  logic refclk,
    output logic buf_en,
    output logic ready
);

    // ------------------------------------------------------------------------
    // Power-down reset
    // ------------------------------------------------------------------------
    // PD passes through always_comb, which runs once at time zero after every
    // process has started, so a PD already high at time zero still resets the
    // flops. d_cosim applies its inputs before any process starts, and an edge
    // taken from the port itself is lost there.
    logic reset;

    always_comb reset = pd;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------
    logic gated_clock;

    sequencer_clock_gate clock_gate (
        .clock       (refclk),
        .enable      (~reset),
        .gated_clock (gated_clock)
    );

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge gated_clock or posedge reset) begin
        if (reset)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Wake-up counter
    // ------------------------------------------------------------------------
    // The count holds at 15. BUF_EN is set as the count reaches 13 and READY
    // as it reaches 15, two cycles later.
    localparam logic [3:0] BufferCount = 4'd13;
    localparam logic [3:0] ReadyCount  = 4'd15;

    logic [3:0] count;

    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n)
            count <= '0;
        else if (count != ReadyCount)
            count <= count + 4'd1;
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            buf_en <= 1'b0;
            ready  <= 1'b0;
        end else begin
            if (count == BufferCount - 4'd1)
                buf_en <= 1'b1;
            if (count == ReadyCount - 4'd1)
                ready <= 1'b1;
        end
    end

endmodule

// ----------------------------------------------------------------------------
// Latch-based clock gate
// ----------------------------------------------------------------------------
// Behaves as the kit's sg13g2_lgcp_1, so the flow can map it onto that cell.
module sequencer_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

    logic enable_latched;

    always_latch begin
        if (!clock)
            enable_latched = enable;
    end

    assign gated_clock = clock & enable_latched;

endmodule
