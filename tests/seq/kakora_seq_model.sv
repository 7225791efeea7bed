// Cycle-by-cycle reference model of the wake-up sequencer.
`timescale 1ns / 1ps

module kakora_seq_model #(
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

  localparam int FAST_END = BIAS_CYCLES + FAST_CYCLES;
  localparam int HOLD_END = FAST_END + HOLD_CYCLES;

  logic [2:0] samples;  // wake at the last three edges, newest in bit 0
  logic       awake;
  int         elapsed;  // cycles since OFF was left, held at HOLD_END

  // The request counts once two synchronised samples in a row are high. One low sample drops it.
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      samples <= '0;
      awake   <= 1'b0;
      elapsed <= 0;
    end else begin
      samples <= {samples[1:0], wake};
      if (!samples[1]) begin
        awake   <= 1'b0;
        elapsed <= 0;
      end else if (!awake) begin
        awake   <= samples[2];
        elapsed <= 0;
      end else if (elapsed < HOLD_END) begin
        elapsed <= elapsed + 1;
      end
    end
  end

  assign pd    = !awake;
  assign pre   = awake && (elapsed < BIAS_CYCLES);
  assign fast  = awake && (elapsed < FAST_END);
  assign ready = awake && (elapsed >= HOLD_END);

endmodule
