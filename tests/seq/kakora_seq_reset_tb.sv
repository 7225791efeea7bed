// Reset test of the wake-up sequencer, which counts outputs left unknown once reset is asserted.
`timescale 1ns / 1ps

module kakora_seq_reset_check #(
  parameter int BIAS_CYCLES = 5,
  parameter int FAST_CYCLES = 16,
  parameter int HOLD_CYCLES = 3,
  parameter int SEED = 1
) (
  output logic done,
  output int   unknowns
);

  localparam int LENGTH = BIAS_CYCLES + FAST_CYCLES + HOLD_CYCLES;

  logic       clk   = 1'bx;
  logic       rst_n = 1'bx;
  logic       wake  = 1'bx;
  logic       pd, pre, fast, ready;
  logic [3:0] outputs;
  integer     seed = SEED;

  kakora_seq #(
    .BIAS_CYCLES(BIAS_CYCLES),
    .FAST_CYCLES(FAST_CYCLES),
    .HOLD_CYCLES(HOLD_CYCLES)
  ) dut (
    .clk(clk), .rst_n(rst_n), .wake(wake),
    .pd(pd), .pre(pre), .fast(fast), .ready(ready)
  );

  assign outputs = {pd, pre, fast, ready};

  // Unknown for the first 3 ns, then 100 MHz
  initial begin
    #3 clk = 1'b0;
    forever #5 clk = ~clk;
  end

  function automatic int draw(input int count);
    return ($random(seed) & 32'h7fff_ffff) % count;
  endfunction

  function automatic logic draw_level();
    case (draw(4))
      0:       return 1'b0;
      1:       return 1'b1;
      2:       return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  task automatic check_known(input string when);
    for (int i = 0; i < 4; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknowns++;
        if (unknowns <= 10)
          $display("seq reset %0d/%0d/%0d: outputs %b (pd pre fast ready) %s at %0.1f ns",
                   BIAS_CYCLES, FAST_CYCLES, HOLD_CYCLES, outputs, when, $realtime);
      end
  endtask

  initial begin
    done     = 1'b0;
    unknowns = 0;

    // NO RESET, inputs toggling, then unknown
    // wake takes 0, 1, x and z at random and rst_n is unknown, high, then floating. wake stays unknown
    // for the last cycles, so that a gate-level netlist meets reset with its state unknown. The RTL's
    // if and case statements resolve X to known values, which is why this test also runs on gates.
    for (int step = 0; step < 60; step++) begin
      #2.3 wake = (step < 40) ? draw_level() : 1'bx;
      if (step == 15) rst_n = 1'b1;
      if (step == 30) rst_n = 1'bz;
    end

    // RESET HELD, wake still unknown for four cycles
    #0.4 rst_n = 1'b0;
    #1 check_known("1 ns into reset");
    for (int cycle = 0; cycle < 8; cycle++) begin
      @(negedge clk);
      check_known("while reset is held");
      wake = (cycle < 4) ? draw_level() : 1'(draw(2));
    end

    // RELEASED 2 ns after a falling edge, wake known
    // wake is held long enough to reach READY, then toggles at random.
    #2 rst_n = 1'b1;
    wake = 1'b1;
    for (int cycle = 0; cycle < 4 * LENGTH + 40; cycle++) begin
      @(negedge clk);
      check_known("after reset");
      if (cycle > LENGTH + 8 && draw(6) == 0) wake = !wake;
    end

    done = 1'b1;
  end

endmodule

module kakora_seq_reset_tb;

  logic done_default, done_long, done_short;
  int   unknowns_default, unknowns_long, unknowns_short;

  // PARAMETER SETS, those of the self-checking bench
  kakora_seq_reset_check #(.BIAS_CYCLES(5), .FAST_CYCLES(16), .HOLD_CYCLES(3), .SEED(21))
    set_default (.done(done_default), .unknowns(unknowns_default));
  kakora_seq_reset_check #(.BIAS_CYCLES(7), .FAST_CYCLES(2), .HOLD_CYCLES(9), .SEED(22))
    set_long (.done(done_long), .unknowns(unknowns_long));
  kakora_seq_reset_check #(.BIAS_CYCLES(1), .FAST_CYCLES(1), .HOLD_CYCLES(1), .SEED(23))
    set_short (.done(done_short), .unknowns(unknowns_short));

  initial begin
    wait (done_default && done_long && done_short);
    $display("reset_unknowns = %0d", unknowns_default + unknowns_long + unknowns_short);
    $finish;
  end

  initial begin
    #1_000_000;
    $fatal(1, "seq reset: the test did not reach its end within 1 ms of simulated time");
  end

endmodule
