// =============================================================================
// sequencer.sv     Acquisition sequencer of the MUSCAT slicer
// =============================================================================

`timescale 1ns / 1ps

module sequencer #(
    parameter int SettleCycles  = 8,
    parameter int CoarseCycles  = 8,
    parameter int CoarseTurns   = 2,
    parameter int FineCycles    = 12,
    parameter int ExtendCycles  = 8,
    parameter int FineTurns     = 4,
    parameter int StepCycles    = 4
) (
    input  logic clk,
    input  logic en,
    input  logic supply_ok,
    input  logic bias_ok,
    input  logic dec,
    output logic preset,
    output logic coarse,
    output logic fine,
    output logic step,
    output logic ready,
    output logic data
);

    // -------------------------------------------------------------------------
    // Reset and synchronisers
    // -------------------------------------------------------------------------

    // EN low or supply_ok low clears everything at once, so a pulse shorter
    // than a clock period still restarts acquisition.
    logic clear_n;
    assign clear_n = en & supply_ok;

    logic [1:0] enable_sync;
    logic [1:0] bias_sync;

    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n) begin
            enable_sync <= 2'b00;
            bias_sync   <= 2'b00;
        end else begin
            enable_sync <= {enable_sync[0], 1'b1};
            bias_sync   <= {bias_sync[0], bias_ok};
        end
    end

    // -------------------------------------------------------------------------
    // Phase register
    // -------------------------------------------------------------------------

    typedef enum logic [2:0] {
        OFF    = 3'd0,
        SETTLE = 3'd1,
        COARSE = 3'd2,
        FINE   = 3'd3,
        STEP   = 3'd4,
        READY  = 3'd5
    } phase_t;

    phase_t     phase, phase_next;
    logic [4:0] count, count_next;
    logic [2:0] turns, turns_next;
    logic       extended, extended_next;
    logic       last_dec, last_dec_next;
    logic       first, first_next;

    logic turn;
    logic enabled;
    logic biased;
    assign turn    = !first && (dec != last_dec);
    assign enabled = enable_sync[1];
    assign biased  = bias_sync[1];

    // Next phase
    always_comb begin
        phase_next    = phase;
        count_next    = (count == 5'h1f) ? count : count + 5'd1;
        turns_next    = turns;
        extended_next = extended;
        last_dec_next = dec;
        first_next    = 1'b0;

        case (phase)
            OFF: begin
                count_next = '0;
                if (enabled) begin
                    phase_next = SETTLE;
                end
            end

            SETTLE: begin
                if (count >= 5'(SettleCycles - 1) && biased) begin
                    phase_next = COARSE;
                    count_next = '0;
                    turns_next = '0;
                    first_next = 1'b1;
                end
            end

            COARSE: begin
                turns_next = turns + 3'(turn);
                if (turns_next >= 3'(CoarseTurns) || count >= 5'(CoarseCycles - 1)) begin
                    phase_next    = FINE;
                    count_next    = '0;
                    turns_next    = '0;
                    extended_next = 1'b0;
                    first_next    = 1'b1;
                end
            end

            FINE: begin
                if (turns != 3'd7) begin
                    turns_next = turns + 3'(turn);
                end
                if (count >= 5'(FineCycles - 1) && !extended) begin
                    if (turns_next >= 3'(FineTurns)) begin
                        phase_next = STEP;
                        count_next = '0;
                    end else begin
                        extended_next = 1'b1;
                        count_next    = '0;
                    end
                end else if (count >= 5'(ExtendCycles - 1) && extended) begin
                    count_next = '0;
                    if (turns_next >= 3'(FineTurns)) begin
                        phase_next = STEP;
                    end else begin
                        phase_next = COARSE;
                        turns_next = '0;
                        first_next = 1'b1;
                    end
                end
            end

            STEP: begin
                if (count >= 5'(StepCycles - 1)) begin
                    phase_next = READY;
                    count_next = '0;
                end
            end

            READY: begin
                count_next = '0;
            end

            default: begin
                phase_next = OFF;
                count_next = '0;
            end
        endcase
    end

    // Registers and decoded controls
    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n) begin
            phase    <= OFF;
            count    <= '0;
            turns    <= '0;
            extended <= 1'b0;
            last_dec <= 1'b0;
            first    <= 1'b1;
            preset   <= 1'b0;
            coarse   <= 1'b0;
            fine     <= 1'b0;
            step     <= 1'b0;
            ready    <= 1'b0;
        end else begin
            phase    <= phase_next;
            count    <= count_next;
            turns    <= turns_next;
            extended <= extended_next;
            last_dec <= last_dec_next;
            first    <= first_next;
            preset   <= (phase_next == SETTLE);
            coarse   <= (phase_next == COARSE);
            fine     <= (phase_next == FINE);
            step     <= (phase_next == STEP) || (phase_next == READY);
            ready    <= (phase_next == READY);
        end
    end

    // -------------------------------------------------------------------------
    // Data retiming
    // -------------------------------------------------------------------------

    logic dec_fall;

    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n) begin
            dec_fall <= 1'b0;
        end else begin
            dec_fall <= dec;
        end
    end

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            data <= 1'b0;
        end else begin
            data <= dec_fall;
        end
    end

endmodule
