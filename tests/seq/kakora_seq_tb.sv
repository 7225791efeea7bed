// Self-checking bench of the wake-up sequencer against its reference model.
`timescale 1ns / 1ps

module kakora_seq_check #(
  parameter int BIAS_CYCLES = 5,
  parameter int FAST_CYCLES = 16,
  parameter int HOLD_CYCLES = 3,
  parameter int SEED = 1
) (
  output logic done,
  output int   failures
);

  localparam int LENGTH  = BIAS_CYCLES + FAST_CYCLES + HOLD_CYCLES;
  localparam int LATENCY = 4;    // rising edges from a wake request to BIAS
  localparam int STEPS   = 400;  // random changes of wake and reset

  // Outputs of each state, as pd pre fast ready
  localparam logic [3:0] OFF   = 4'b1000;
  localparam logic [3:0] BIAS  = 4'b0110;
  localparam logic [3:0] FAST  = 4'b0010;
  localparam logic [3:0] HOLD  = 4'b0000;
  localparam logic [3:0] READY = 4'b0001;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       wake  = 1'b0;
  logic       pd, pre, fast, ready;
  logic       model_pd, model_pre, model_fast, model_ready;
  logic [3:0] outputs, expected;
  logic [4:0] dropped_in, reset_in;  // states in which wake was dropped or reset asserted
  int         checks;
  integer     seed = SEED;

  // DESIGN AND MODEL
  kakora_seq #(
    .BIAS_CYCLES(BIAS_CYCLES),
    .FAST_CYCLES(FAST_CYCLES),
    .HOLD_CYCLES(HOLD_CYCLES)
  ) dut (
    .clk(clk), .rst_n(rst_n), .wake(wake),
    .pd(pd), .pre(pre), .fast(fast), .ready(ready)
  );

  kakora_seq_model #(
    .BIAS_CYCLES(BIAS_CYCLES),
    .FAST_CYCLES(FAST_CYCLES),
    .HOLD_CYCLES(HOLD_CYCLES)
  ) model (
    .clk(clk), .rst_n(rst_n), .wake(wake),
    .pd(model_pd), .pre(model_pre), .fast(model_fast), .ready(model_ready)
  );

  assign outputs  = {pd, pre, fast, ready};
  assign expected = {model_pd, model_pre, model_fast, model_ready};

  // 100 MHz, rising edges at 5 ns + k x 10 ns
  always #5 clk = ~clk;

  // CHECKS
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 10)
        $display("seq %0d/%0d/%0d failed at %0.1f ns: %s",
                 BIAS_CYCLES, FAST_CYCLES, HOLD_CYCLES, $realtime, what);
    end
  endtask

  // Every output against the model, once a cycle between the rising edges
  always @(negedge clk)
    check(outputs === expected, $sformatf("outputs %b, model %b (pd pre fast ready)", outputs, expected));

  function automatic int state_of(input logic [3:0] value);
    case (value)
      OFF:     return 0;
      BIAS:    return 1;
      FAST:    return 2;
      HOLD:    return 3;
      READY:   return 4;
      default: return 5;
    endcase
  endfunction

  function automatic int draw(input int count);
    return ($random(seed) & 32'h7fff_ffff) % count;
  endfunction

  // A tenth of a nanosecond from 0.1 to 9.9, never on the falling edge at 5.0
  function automatic int draw_phase();
    int tenths;
    tenths = 1 + draw(98);
    return (tenths >= 50) ? tenths + 1 : tenths;
  endfunction

  // STIMULUS HELPERS
  task automatic after_edge(input real delay);
    @(posedge clk);
    #(delay);
  endtask

  // Cycles that the outputs hold value, counted from the current falling edge
  task automatic count_run(input logic [3:0] value, input int limit, output int run);
    run = 0;
    while (outputs === value && run <= limit) begin
      run++;
      @(negedge clk);
    end
  endtask

  // Reset is asserted and released 3 ns after a rising edge, so neither meets an edge
  task automatic reset_lane();
    after_edge(3);
    rst_n = 1'b0;
    wake  = 1'b0;
    #1 check(outputs === OFF, "power-down values at once on reset");
    after_edge(3);
    after_edge(3);
    rst_n = 1'b1;
    @(negedge clk);
  endtask

  task automatic request_wake();
    after_edge(2);
    wake = 1'b1;
  endtask

  // WAKE-UP, each state's length and outputs
  task automatic test_sequence();
    int run;
    reset_lane();
    request_wake();
    @(negedge clk);
    count_run(OFF, 2 * LATENCY, run);
    check(run == LATENCY, $sformatf("wake to BIAS took %0d cycles, expected %0d", run, LATENCY));
    count_run(BIAS, LENGTH, run);
    check(run == BIAS_CYCLES, $sformatf("BIAS lasted %0d cycles, expected %0d", run, BIAS_CYCLES));
    count_run(FAST, LENGTH, run);
    check(run == FAST_CYCLES, $sformatf("FAST lasted %0d cycles, expected %0d", run, FAST_CYCLES));
    count_run(HOLD, LENGTH, run);
    check(run == HOLD_CYCLES, $sformatf("HOLD lasted %0d cycles, expected %0d", run, HOLD_CYCLES));
    count_run(READY, 2 * LENGTH, run);
    check(run > 2 * LENGTH, $sformatf("READY lasted %0d cycles with wake held", run));
  endtask

  // WAKE DROPPED, cycles rising edges after the request
  task automatic test_drop(input int cycles);
    int run;
    reset_lane();
    request_wake();
    repeat (cycles) @(posedge clk);
    #2;
    dropped_in[state_of(outputs)] = 1'b1;
    wake = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk);
    check(outputs === OFF, $sformatf("outputs %b three edges after wake dropped %0d cycles in", outputs, cycles));
    count_run(OFF, 2 * LENGTH, run);
    check(run > 2 * LENGTH, $sformatf("pd high for only %0d cycles after wake dropped", run));
  endtask

  // WAKE HIGH FOR ONE OR TWO SYNCHRONISED CYCLES
  // One sample never leaves OFF. Two in a row leave it for one cycle of BIAS.
  task automatic test_pulse(input int cycles);
    int run;
    reset_lane();
    request_wake();
    repeat (cycles) @(posedge clk);
    #2 wake = 1'b0;
    @(negedge clk);
    if (cycles == 1) begin
      count_run(OFF, 2 * LENGTH, run);
      check(run > 2 * LENGTH, $sformatf("pd low after one cycle of wake, %0d cycles after it", run));
    end else begin
      count_run(OFF, 2 * LENGTH, run);
      check(run == LATENCY - cycles, $sformatf("BIAS came %0d cycles after two cycles of wake", run));
      count_run(BIAS, LENGTH, run);
      check(run == 1, $sformatf("BIAS lasted %0d cycles after two cycles of wake, expected 1", run));
      count_run(OFF, 2 * LENGTH, run);
      check(run > 2 * LENGTH, $sformatf("pd high for only %0d cycles after two cycles of wake", run));
    end
  endtask

  // WAKE GLITCHES ACROSS RISING EDGES, each shorter than a cycle
  // lead and trail are the pulse's times before and after the edge, and pulses cross every other edge.
  task automatic test_glitch(input real lead, input real trail, input int pulses);
    int run;
    reset_lane();
    repeat (pulses) begin
      @(posedge clk);
      #(10.0 - lead) wake = 1'b1;
      #(lead + trail) wake = 1'b0;
    end
    @(negedge clk);
    count_run(OFF, 2 * LENGTH, run);
    check(run > 2 * LENGTH,
          $sformatf("pd low after %0d wake pulses of %0.1f ns across an edge", pulses, lead + trail));
  endtask

  // RESET ASSERTED, cycles rising edges after the request, with wake held
  task automatic test_reset(input int cycles);
    int run;
    reset_lane();
    request_wake();
    repeat (cycles) @(posedge clk);
    #1;
    reset_in[state_of(outputs)] = 1'b1;
    rst_n = 1'b0;
    #1 check(outputs === OFF, $sformatf("outputs %b at once on reset %0d cycles in", outputs, cycles));
    repeat (3) begin
      @(negedge clk);
      check(outputs === OFF, $sformatf("outputs %b while reset is held", outputs));
    end
    after_edge(3);
    rst_n = 1'b1;
    @(negedge clk);
    count_run(OFF, 2 * LATENCY, run);
    check(run == LATENCY, $sformatf("reset release to BIAS took %0d cycles, expected %0d", run, LATENCY));
    count_run(BIAS, LENGTH, run);
    check(run == BIAS_CYCLES, $sformatf("BIAS lasted %0d cycles after reset, expected %0d", run, BIAS_CYCLES));
  endtask

  // RANDOM PHASE
  // Changes fall at random tenths of a nanosecond within the cycle, clear of both clock edges, and
  // the outputs are held to the model alone.
  task automatic random_phase();
    int phase, width;
    reset_lane();
    for (int step = 0; step < STEPS; step++) begin
      repeat (1 + draw(LATENCY + LENGTH + 4)) @(posedge clk);
      phase = draw_phase();
      #(phase * 0.1);
      case (draw(10))
        0: begin
          rst_n = 1'b0;
          repeat (1 + draw(3)) @(posedge clk);
          #(draw_phase() * 0.1) rst_n = 1'b1;
        end
        1, 2: begin
          width = 1 + draw(99);
          if ((phase + width) % 50 == 0) width++;
          wake = !wake;
          #(width * 0.1) wake = !wake;
        end
        default:
          wake = !wake;
      endcase
    end
    wake = 1'b1;
    rst_n = 1'b1;
    repeat (LATENCY + LENGTH + 4) @(posedge clk);
  endtask

  // SEQUENCE OF TESTS
  initial begin
    done       = 1'b0;
    failures   = 0;
    checks     = 0;
    dropped_in = '0;
    reset_in   = '0;

    test_sequence();

    for (int cycles = 0; cycles <= LATENCY + LENGTH + 2; cycles++)
      test_drop(cycles);
    check(dropped_in == 5'b11111, $sformatf("wake dropped in states %b of READY HOLD FAST BIAS OFF", dropped_in));

    test_pulse(1);
    test_pulse(2);

    test_glitch(0.5, 0.5, 1);
    test_glitch(0.1, 9.8, 1);
    test_glitch(9.8, 0.1, 1);
    test_glitch(4.0, 4.0, 1);
    test_glitch(0.5, 0.5, 20);

    for (int cycles = 0; cycles <= LATENCY + LENGTH + 2; cycles++)
      test_reset(cycles);
    check(reset_in == 5'b11111, $sformatf("reset asserted in states %b of READY HOLD FAST BIAS OFF", reset_in));

    random_phase();

    $display("seq %0d/%0d/%0d: %0d checks, %0d failed", BIAS_CYCLES, FAST_CYCLES, HOLD_CYCLES, checks, failures);
    done = 1'b1;
  end

endmodule

module kakora_seq_tb;

  logic done_default, done_long, done_short;
  int   failures_default, failures_long, failures_short;

  // PARAMETER SETS
  // The default, one with HOLD longest and BIAS longer than FAST, and one of single cycles
  kakora_seq_check #(.BIAS_CYCLES(5), .FAST_CYCLES(16), .HOLD_CYCLES(3), .SEED(11))
    set_default (.done(done_default), .failures(failures_default));
  kakora_seq_check #(.BIAS_CYCLES(7), .FAST_CYCLES(2), .HOLD_CYCLES(9), .SEED(12))
    set_long (.done(done_long), .failures(failures_long));
  kakora_seq_check #(.BIAS_CYCLES(1), .FAST_CYCLES(1), .HOLD_CYCLES(1), .SEED(13))
    set_short (.done(done_short), .failures(failures_short));

  initial begin
    wait (done_default && done_long && done_short);
    $display("failures = %0d", failures_default + failures_long + failures_short);
    $finish;
  end

  // A bench that hangs prints no figure and exits non-zero
  initial begin
    #10_000_000;
    $fatal(1, "seq: the bench did not reach its end within 10 ms of simulated time");
  end

endmodule
