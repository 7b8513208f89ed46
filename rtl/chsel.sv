// ---------------------------------------------------------------------------
// chsel.sv  channel select controller with break-before-make
// ---------------------------------------------------------------------------

module chsel (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       st,
    input  logic [1:0] sel,
    output logic [3:0] on,
    output logic [3:0] inj,
    output logic       ready
);

    localparam int SETTLE_CLOCKS = 2;
    localparam int DWELL_BIT     = 6;    // ready after 2**6 connected clocks

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // -----------------------------------------------------------------------
    // Input synchronisers
    // -----------------------------------------------------------------------

    logic       en_meta,  en_sync;
    logic       st_meta;
    logic       sel0_meta, sel0_sync;
    logic       sel1_meta, sel1_sync;
    logic [1:0] sel_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en_meta   <= 1'b0;
            en_sync   <= 1'b0;
            st_meta   <= 1'b0;
            sel0_meta <= 1'b0;
            sel0_sync <= 1'b0;
            sel1_meta <= 1'b0;
            sel1_sync <= 1'b0;
        end else begin
            en_meta   <= en;
            en_sync   <= en_meta;
            st_meta   <= st;
            sel0_meta <= sel[0];
            sel0_sync <= sel0_meta;
            sel1_meta <= sel[1];
            sel1_sync <= sel1_meta;
        end
    end

    assign sel_sync = {sel1_sync, sel0_sync};

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    logic [2:0]         code_last;
    logic               changed;
    logic [1:0]         settle,  settle_next;
    logic               linked,  linked_next;
    logic [1:0]         channel, channel_next;
    logic [DWELL_BIT:0] dwell,   dwell_next;
    logic               dwell_done;
    logic [3:0]         on_next;

    // A change of the synchronised code drops every line at the next edge.
    // The new code connects once it has stayed put for SETTLE_CLOCKS more
    // edges, so the lines are low for SETTLE_CLOCKS + 1 clocks in between.
    assign changed    = {en_sync, sel_sync} != code_last;
    assign dwell_done = dwell[DWELL_BIT];

    always_comb begin
        settle_next  = settle;
        linked_next  = linked;
        channel_next = channel;
        dwell_next   = dwell;

        if (changed) begin
            settle_next = '0;
            linked_next = 1'b0;
            dwell_next  = '0;
        end else if (!linked) begin
            if (settle != SETTLE_CLOCKS) begin
                settle_next = settle + 1'b1;
            end else if (en_sync) begin
                linked_next  = 1'b1;
                channel_next = sel_sync;
            end
        end else if (!dwell_done) begin
            dwell_next = dwell + 1'b1;
        end

        on_next = linked_next ? 4'b0001 << channel_next : 4'b0000;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code_last <= '0;
            settle    <= '0;
            linked    <= 1'b0;
            channel   <= '0;
            dwell     <= '0;
            on        <= '0;
            inj       <= '0;
        end else begin
            code_last <= {en_sync, sel_sync};
            settle    <= settle_next;
            linked    <= linked_next;
            channel   <= channel_next;
            dwell     <= dwell_next;
            on        <= on_next;

            // The inj register is the second st stage, so inj equals on
            // gated by the two-flop st with no glitch between the two.
            inj       <= on_next & {4{st_meta}};
        end
    end

    // -----------------------------------------------------------------------
    // Ready
    // -----------------------------------------------------------------------

    // The pins, not their synchronised copies, are compared so that ready
    // falls within gate delays of a request, even with the clock stopped.
    assign ready = dwell_done & en & (sel == channel);

endmodule
