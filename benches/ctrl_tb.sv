`timescale 1ns / 1ps

// Self-checking testbench of the control block driving the settle input of the channel model.
module ctrl_tb;

  localparam real CLOCK_PERIOD = 1.0e9 / 32768.0;  // ns
  localparam real PI           = 3.14159265358979;
  localparam real TONE_HZ      = 1000.0;
  localparam real PLATE_PEAK   = 0.03;             // V, 0.3 V peak at the output
  localparam real TOLERANCE    = 0.03;             // of the model's gain
  localparam int  WATCHED      = 3000;             // cycles after the first release, 92 ms
  localparam real SETTLE_TIME  = 70.0e6;           // ns from release to the tone read
  localparam int  STOP_AFTER   = 30;               // edges counted before the clock stops
  localparam real STOP_TIME    = 5.0e6;            // ns
  localparam int  TONE_CYCLES  = 20;
  localparam real TONE_STEP    = 1000.0;           // ns between lock-in samples
  localparam int  REPORTED     = 20;               // failures printed in full

  logic clk = 1'b0;
  logic rst_n;
  logic settle_n;
  logic servo_fast;
  real  plate = 0.0;
  real  out;

  megcharge_ctrl control (.clk, .rst_n, .settle_n, .servo_fast);
  megcharge channel (.plate, .settle_n, .out);

  int expected_edges;
  int failures = 0;
  int checks = 0;
  bit watch_release = 1'b0;
  int fast_rises = 0;
  int fast_falls = 0;
  realtime settle_rise_time, fast_rise_time;

  // TONE ON THE PLATE
  // The tone runs from the start, so the checks at vcm see a moving plate.
  always #(TONE_STEP / 4.0) plate = PLATE_PEAK * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);

  // CHECKS
  function automatic void check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= REPORTED) $display("FAIL at %0.3f us: %s", $realtime / 1.0e3, what);
    end
  endfunction

  function automatic void check_held();
    check(settle_n === 1'b0, $sformatf("settle_n is %b during the hold", settle_n));
    check(servo_fast === 1'b0 && fast_rises == 0,
          $sformatf("servo_fast is %b during the hold after %0d rises", servo_fast, fast_rises));
    check(out > channel.VCM - 1.0e-6 && out < channel.VCM + 1.0e-6,
          $sformatf("out is %0.6f V during the hold, not vcm", out));
  endfunction

  // Any move of settle_n away from 1 while watched counts, however short.
  always @(settle_n)
    if (watch_release) check(settle_n === 1'b1, $sformatf("settle_n went to %b after release", settle_n));

  // Every move of servo_fast is counted, however short, so a glitch shows as a second rise or fall.
  always @(servo_fast)
    case (servo_fast)
      1'b1:    fast_rises++;
      1'b0:    fast_falls++;
      default: check(1'b0, $sformatf("servo_fast went to %b", servo_fast));
    endcase

  always @(posedge settle_n) settle_rise_time = $realtime;
  always @(posedge servo_fast) fast_rise_time = $realtime;

  function automatic void check_fast_rise();
    check(servo_fast === 1'b1 && fast_rises == 1 && fast_falls == 0,
          $sformatf("servo_fast is %b after %0d rises and %0d falls at release", servo_fast, fast_rises, fast_falls));
    check(fast_rise_time == settle_rise_time,
          $sformatf("servo_fast rose at %0.3f us and settle_n at %0.3f us", fast_rise_time / 1.0e3,
                    settle_rise_time / 1.0e3));
  endfunction

  function automatic void check_fast_over();
    check(servo_fast === 1'b0 && fast_rises == 1 && fast_falls == 1,
          $sformatf("servo_fast is %b after %0d rises and %0d falls since reset", servo_fast, fast_rises, fast_falls));
  endfunction

  // CLOCK
  // One cycle from a low clock, checked at each half.
  task automatic cycle();
    #(CLOCK_PERIOD / 2.0) clk = 1'b1;
    #(CLOCK_PERIOD / 4.0);
    if (settle_n !== 1'b1) check_held();
    #(CLOCK_PERIOD / 4.0) clk = 1'b0;
  endtask

  // Counts rising edges until servo_fast is low, up to a limit, and returns the count.
  task automatic count_fast_window(input int limit, output int edges);
    edges = 0;
    while (servo_fast === 1'b1 && edges < limit) begin
      cycle();
      edges++;
    end
  endtask

  // Counts rising edges until settle_n is high, up to a limit, and returns the count.
  task automatic count_to_release(input int limit, output int edges);
    edges = 0;
    while (settle_n !== 1'b1 && edges < limit) begin
      check_held();
      cycle();
      edges++;
    end
  endtask

  task automatic reset_pulse(input int held_cycles);
    watch_release = 1'b0;
    rst_n = 1'b0;
    #0.001 check(settle_n === 1'b0, $sformatf("settle_n is %b as reset is asserted", settle_n));
    check(servo_fast === 1'b0, $sformatf("servo_fast is %b as reset is asserted", servo_fast));
    fast_rises = 0;
    fast_falls = 0;

    // The model takes up settle_n at its next update.
    #(channel.STEP * 1.0e9) check_held();
    repeat (held_cycles) cycle();
    #(CLOCK_PERIOD / 4.0) rst_n = 1'b1;
    #(CLOCK_PERIOD / 4.0);
  endtask

  // TONE GAIN
  // Lock-in over whole tone cycles, which rejects the output's DC level exactly. The part in
  // phase with the plate keeps the sign of the gain.
  task automatic tone_gain(output real gain);
    real in_phase, phase;
    int  count;
    in_phase = 0.0;
    count = int'(TONE_CYCLES * 1.0e9 / TONE_HZ / TONE_STEP);
    for (int k = 0; k < count; k++) begin
      #(TONE_STEP);
      phase = 2.0 * PI * TONE_HZ * $realtime * 1.0e-9;
      in_phase += (out - channel.VCM) * $sin(phase);
    end
    gain = 2.0 * in_phase / count / PLATE_PEAK;
  endtask

  // SEQUENCE
  initial begin
    int  edges, rest, fast;
    real gain, low, high;

    expected_edges = control.HOLD_CYCLES + 2;
    low  = channel.GAIN * (channel.GAIN < 0.0 ? 1.0 + TOLERANCE : 1.0 - TOLERANCE);
    high = channel.GAIN * (channel.GAIN < 0.0 ? 1.0 - TOLERANCE : 1.0 + TOLERANCE);

    // power-up with the clock running
    #10;
    reset_pulse(8);
    count_to_release(4 * expected_edges, edges);
    check(edges == expected_edges, $sformatf("release after %0d edges, expected %0d", edges, expected_edges));
    check_fast_rise();

    // long stretch after release through the fast window, tone read after the high-pass has settled
    watch_release = 1'b1;
    fork
      begin
        count_fast_window(WATCHED, fast);
        check(fast == control.FAST_CYCLES,
              $sformatf("servo_fast high for %0d edges, expected %0d", fast, control.FAST_CYCLES));
        repeat (WATCHED - fast) cycle();
      end
      begin
        #(SETTLE_TIME);
        tone_gain(gain);
        check(gain > low && gain < high, $sformatf("tone gain %0.4f, expected %0.4f", gain, channel.GAIN));
      end
    join
    check(settle_n === 1'b1, "settle_n is not high at the end of the stretch");
    check_fast_over();

    // second reset after release repeats the hold
    #(CLOCK_PERIOD / 4.0);
    reset_pulse(4);
    count_to_release(4 * expected_edges, edges);
    check(edges == expected_edges,
          $sformatf("second release after %0d edges, expected %0d", edges, expected_edges));
    check_fast_rise();

    // reset inside the fast window, clock stopped mid-count, then the rest of the count
    #(CLOCK_PERIOD / 4.0);
    reset_pulse(4);
    count_to_release(STOP_AFTER, edges);
    check(edges == STOP_AFTER, $sformatf("release after %0d edges, before the clock stopped", edges));
    for (int k = 0; k < int'(STOP_TIME / CLOCK_PERIOD * 4.0); k++) begin
      #(CLOCK_PERIOD / 4.0);
      check_held();
    end
    count_to_release(4 * expected_edges, rest);
    check(rest == expected_edges - STOP_AFTER, $sformatf("release %0d edges after the clock restarted, expected %0d",
                                                       rest, expected_edges - STOP_AFTER));
    check_fast_rise();
    watch_release = 1'b1;
    count_fast_window(4 * control.FAST_CYCLES, fast);
    check(fast == control.FAST_CYCLES,
          $sformatf("servo_fast high for %0d edges after the third release, expected %0d", fast, control.FAST_CYCLES));
    repeat (100) cycle();
    check_fast_over();

    $display("ctrl_tb failures = %0d checks = %0d", failures, checks);
    $finish;
  end

endmodule
