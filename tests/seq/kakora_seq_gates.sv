// Gate-level kakora_seq, which picks the netlist that Yosys made for its parameters.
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

  // NETLISTS, one for each parameter set of the benches
  if (BIAS_CYCLES == 5 && FAST_CYCLES == 16 && HOLD_CYCLES == 3) begin : gates
    kakora_seq_5_16_3 netlist (
      .clk(clk), .rst_n(rst_n), .wake(wake), .pd(pd), .pre(pre), .fast(fast), .ready(ready)
    );
  end else if (BIAS_CYCLES == 7 && FAST_CYCLES == 2 && HOLD_CYCLES == 9) begin : gates
    kakora_seq_7_2_9 netlist (
      .clk(clk), .rst_n(rst_n), .wake(wake), .pd(pd), .pre(pre), .fast(fast), .ready(ready)
    );
  end else if (BIAS_CYCLES == 1 && FAST_CYCLES == 1 && HOLD_CYCLES == 1) begin : gates
    kakora_seq_1_1_1 netlist (
      .clk(clk), .rst_n(rst_n), .wake(wake), .pd(pd), .pre(pre), .fast(fast), .ready(ready)
    );
  end else begin : gates
    initial $fatal(1, "kakora_seq: no gate-level netlist for %0d/%0d/%0d",
                   BIAS_CYCLES, FAST_CYCLES, HOLD_CYCLES);
  end

endmodule
