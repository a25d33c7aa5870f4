// Power-down and wake-up sequencer of the iritia receive channel.
module iritia_seq #(
    parameter int CORE_CYCLES   = 2,
    parameter int FAST_CYCLES   = 11,
    parameter int SETTLE_CYCLES = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic bias_on,
    output logic hold,
    output logic fast,
    output logic ready
);

    // STATES
    // The upper four bits are the outputs {bias_on, hold, fast, ready}, so every
    // output comes straight from a flip-flop and cannot glitch. The low bit tells
    // apart states that drive the same outputs.
    localparam logic [4:0] START  = 5'b10000;  // reset state, channel running
    localparam logic [4:0] CORE   = 5'b11000;
    localparam logic [4:0] FAST   = 5'b10100;
    localparam logic [4:0] SETTLE = 5'b10001;
    localparam logic [4:0] READY  = 5'b10010;
    localparam logic [4:0] HOLD   = 5'b11001;  // servo held, bias still on
    localparam logic [4:0] OFF    = 5'b01000;

    localparam int LONGEST = CORE_CYCLES > FAST_CYCLES
                           ? (CORE_CYCLES > SETTLE_CYCLES ? CORE_CYCLES : SETTLE_CYCLES)
                           : (FAST_CYCLES > SETTLE_CYCLES ? FAST_CYCLES : SETTLE_CYCLES);
    localparam int WIDTH = LONGEST > 2 ? $clog2(LONGEST) : 1;

    localparam logic [WIDTH-1:0] CORE_LAST   = WIDTH'(CORE_CYCLES - 1);
    localparam logic [WIDTH-1:0] FAST_LAST   = WIDTH'(FAST_CYCLES - 1);
    localparam logic [WIDTH-1:0] SETTLE_LAST = WIDTH'(SETTLE_CYCLES - 1);

    logic pd_meta, pd_synced;
    logic [4:0] state, state_next;
    logic [WIDTH-1:0] count, count_next;

    // PD SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pd_meta   <= 1'b0;
            pd_synced <= 1'b0;
        end else begin
            pd_meta   <= pd;
            pd_synced <= pd_meta;
        end

    // NEXT STATE
    always_comb begin
        state_next = state;
        count_next = count;
        case (state)
            START:
                state_next = CORE;
            CORE:
                if (count == '0) begin
                    state_next = FAST;
                    count_next = FAST_LAST;
                end else
                    count_next = count - 1'b1;
            FAST:
                if (count == '0) begin
                    state_next = SETTLE;
                    count_next = SETTLE_LAST;
                end else
                    count_next = count - 1'b1;
            SETTLE:
                if (count == '0)
                    state_next = READY;
                else
                    count_next = count - 1'b1;
            READY: ;
            HOLD:
                state_next = OFF;
            OFF:
                if (!pd_synced) begin
                    state_next = CORE;
                    count_next = CORE_LAST;
                end
            default:
                state_next = START;
        endcase

        // Power-down wins over every running state.
        if (pd_synced && state != HOLD && state != OFF)
            state_next = HOLD;
    end

    // STATE REGISTERS
    // The count leaves reset at CORE_LAST, so the first edge after rst_n rises
    // changes the hold flip-flop alone. A release too close to that edge can then
    // only delay the sequence by one cycle.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= START;
            count <= CORE_LAST;
        end else begin
            state <= state_next;
            count <= count_next;
        end

    assign {bias_on, hold, fast, ready} = state[4:1];

endmodule
