// Wake-up sequencer that steps the lane from power-down to ready.
`timescale 1ns / 1ps

module kakora_seq #(
  parameter int BIAS_CYCLES = 5,
  parameter int FAST_CYCLES = 16,
  parameter int HOLD_CYCLES = 3
) (
  input  logic clk,
  input  logic rst_n,
  input  logic wake,
  output logic pd,
  output logic pre,
  output logic fast,
  output logic ready
);

  localparam int LONGEST = (BIAS_CYCLES > FAST_CYCLES)
                         ? ((BIAS_CYCLES > HOLD_CYCLES) ? BIAS_CYCLES : HOLD_CYCLES)
                         : ((FAST_CYCLES > HOLD_CYCLES) ? FAST_CYCLES : HOLD_CYCLES);
  localparam int WIDTH = (LONGEST > 1) ? $clog2(LONGEST) : 1;

  localparam logic [WIDTH-1:0] BIAS_LOAD = BIAS_CYCLES - 1;
  localparam logic [WIDTH-1:0] FAST_LOAD = FAST_CYCLES - 1;
  localparam logic [WIDTH-1:0] HOLD_LOAD = HOLD_CYCLES - 1;

  typedef enum logic [2:0] {
    OFF,
    BIAS,
    FAST,
    HOLD,
    READY
  } state_t;

  state_t           state, state_next;
  logic [WIDTH-1:0] count, count_next;
  logic             wake_meta, wake_sync, wake_held;

  // WAKE SYNCHRONISER
  // wake_held is wake_sync one cycle later. A wake pulse shorter than a cycle reaches wake_sync
  // for one cycle at most, so OFF is left only when both are high.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
      wake_held <= 1'b0;
    end else begin
      wake_meta <= wake;
      wake_sync <= wake_meta;
      wake_held <= wake_sync;
    end
  end

  // NEXT STATE
  always_comb begin
    state_next = state;
    count_next = (count != '0) ? count - 1'b1 : '0;

    if (!wake_sync) begin
      state_next = OFF;
      count_next = '0;
    end else begin
      case (state)
        OFF:
          if (wake_held) begin
            state_next = BIAS;
            count_next = BIAS_LOAD;
          end
        BIAS:
          if (count == '0) begin
            state_next = FAST;
            count_next = FAST_LOAD;
          end
        FAST:
          if (count == '0) begin
            state_next = HOLD;
            count_next = HOLD_LOAD;
          end
        HOLD:
          if (count == '0) state_next = READY;
        default: begin
          state_next = READY;
          count_next = '0;
        end
      endcase
    end
  end

  // STATE AND OUTPUT REGISTERS
  // The outputs are decoded from the next state, so they change on the same edge as the state.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      count <= '0;
      pd    <= 1'b1;
      pre   <= 1'b0;
      fast  <= 1'b0;
      ready <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      pd    <= (state_next == OFF);
      pre   <= (state_next == BIAS);
      fast  <= (state_next == BIAS) || (state_next == FAST);
      ready <= (state_next == READY);
    end
  end

endmodule
