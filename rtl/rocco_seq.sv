// Power-up sequencer of the ROCCO oscillator, clocked by the MCU's 32 MHz clock.
`timescale 1ns / 1ps

module rocco_seq #(
    parameter int CHARGE_CYCLES = 8,
    parameter int KICK_CYCLES = 1,
    parameter int SETTLE_CYCLES = 8,
    parameter int STOP_CYCLES = 2
) (
    input  logic clk32,
    input  logic rst_n,
    input  logic en,
    output logic en_a,
    output logic fastchg,
    output logic kick,
    output logic release_clk,
    output logic ready
);

    typedef enum logic [2:0] {
        OFF    = 3'd0,
        CHARGE = 3'd1,
        KICK   = 3'd2,
        SETTLE = 3'd3,
        RUN    = 3'd4,
        STOP   = 3'd5
    } state_t;

    state_t state, state_next;
    logic [3:0] count, count_next;
    logic en_meta, en_sync;
    logic idle_hold;
    logic gated_clk;

    // CLOCK GATE
    // The gate closes only once EN is low, the synchroniser holds 0 and the
    // state is OFF, so a short pulse after EN rises can reach the first
    // synchroniser stage alone. EN is sampled too, because a one-period EN
    // pulse that rises in the half period before the gate closes would
    // otherwise cut the gated clock when it falls. The hold term changes on
    // the falling edge, while the clock is low.
    assign gated_clk = clk32 & (en | ~idle_hold);

    always_ff @(negedge gated_clk or negedge rst_n)
        if (!rst_n)
            idle_hold <= 1'b1;
        else
            idle_hold <= (state == OFF) && !en && !en_meta && !en_sync;

    // EN SYNCHRONISER
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end

    // NEXT STATE
    always_comb begin
        state_next = state;
        count_next = count == 0 ? 4'd0 : count - 4'd1;
        case (state)
            OFF:
                if (en_sync) begin
                    state_next = CHARGE;
                    count_next = 4'(CHARGE_CYCLES - 1);
                end
            CHARGE:
                if (!en_sync)
                    state_next = OFF;
                else if (count == 0) begin
                    state_next = KICK;
                    count_next = 4'(KICK_CYCLES - 1);
                end
            KICK:
                if (!en_sync)
                    state_next = OFF;
                else if (count == 0) begin
                    state_next = SETTLE;
                    count_next = 4'(SETTLE_CYCLES - 1);
                end
            SETTLE:
                if (!en_sync)
                    state_next = OFF;
                else if (count == 0)
                    state_next = RUN;
            RUN:
                if (!en_sync) begin
                    state_next = STOP;
                    count_next = 4'(STOP_CYCLES - 1);
                end
            STOP:
                if (count == 0)
                    state_next = OFF;
            default:
                state_next = OFF;
        endcase

        // The count rests at zero in OFF, so the pulse at EN's rise changes
        // no flip-flop but the first synchroniser stage.
        if (state_next == OFF)
            count_next = 4'd0;
    end

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            state <= OFF;
            count <= 4'd0;
        end else begin
            state <= state_next;
            count <= count_next;
        end

    // OUTPUTS
    // Registered from the next state, so no decoding glitch reaches the analog
    // blocks. RST_N clears them at once.
    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            en_a <= 1'b0;
            fastchg <= 1'b0;
            kick <= 1'b0;
            release_clk <= 1'b0;
            ready <= 1'b0;
        end else begin
            en_a <= state_next != OFF;
            fastchg <= state_next == CHARGE;
            kick <= state_next == KICK;
            release_clk <= state_next == RUN;
            ready <= state_next == RUN;
        end

endmodule
