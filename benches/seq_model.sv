// ============================================================================
// seq_model.sv            wake-up sequencer timing reference
// ============================================================================
`timescale 1ns / 1ps

module sequencer_model (
    input  logic pd,
    input  logic refclk,
    output logic buf_en,
    output logic ready
);

    // ------------------------------------------------------------------------
    // Release timing in REFCLK rising edges
    // ------------------------------------------------------------------------
    localparam int SyncEdges    = 2;
    localparam int BufferCycles = 13;
    localparam int ReadyCycles  = 2;

    localparam int BufferEdge = SyncEdges + BufferCycles;
    localparam int ReadyEdge  = BufferEdge + ReadyCycles;

    // ------------------------------------------------------------------------
    // Edges since release
    // ------------------------------------------------------------------------
    // An edge that finds PD high is not counted, since the clock gate is
    // closed by then. The bench never moves PD and REFCLK at the same instant.
    int edges = 0;

    always @(posedge pd)
        edges = 0;

    always @(posedge refclk)
        if (pd === 1'b0 && edges < ReadyEdge)
            edges = edges + 1;

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    always_comb begin
        buf_en = pd === 1'b0 && edges >= BufferEdge;
        ready  = pd === 1'b0 && edges >= ReadyEdge;
    end

endmodule
