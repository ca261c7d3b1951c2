`timescale 1ns / 1ps

// Reset test of the control block, which counts every unknown output sampled after reset.
module ctrl_reset_tb;

  localparam real CLOCK_PERIOD = 1.0e9 / 32768.0;  // ns
  localparam real SAMPLE_STEP  = CLOCK_PERIOD / 8.0;
  localparam int  REPORTED     = 20;               // unknown samples printed in full

  logic clk = 1'b0;
  logic rst_n;
  logic settle_n;
  logic servo_fast;

  megcharge_ctrl control (.clk, .rst_n, .settle_n, .servo_fast);

  int  unknown = 0;
  int  samples = 0;
  bit  sampling = 1'b0;
  int  hold_edges;
  int  fast_edges;

  // SAMPLES
  function automatic void sample();
    samples++;
    if ($isunknown(settle_n) || $isunknown(servo_fast)) begin
      unknown++;
      if (unknown <= REPORTED)
        $display("UNKNOWN at %0.3f us: settle_n is %b, servo_fast is %b", $realtime / 1.0e3, settle_n, servo_fast);
    end
  endfunction

  // Sampled on a fixed grid and just after every edge of clk and rst_n.
  always #(SAMPLE_STEP) if (sampling) sample();
  always @(clk or rst_n) if (sampling) #0.001 sample();

  // STIMULUS
  task automatic cycles(input int count);
    repeat (count) begin
      #(CLOCK_PERIOD / 2.0) clk = 1'b1;
      #(CLOCK_PERIOD / 2.0) clk = 1'b0;
    end
  endtask

  initial begin
    hold_edges = control.HOLD_CYCLES + 2;
    fast_edges = control.FAST_CYCLES;

    // reset at power-up, before the first clock edge and with the clock stopped
    #10 sampling = 1'b1;
    rst_n = 1'b0;
    #(4.0 * CLOCK_PERIOD);
    cycles(4);

    // release, count, clock stopped mid-count, rest of the count
    #(CLOCK_PERIOD / 4.0) rst_n = 1'b1;
    cycles(hold_edges / 2);
    #(10.0 * CLOCK_PERIOD);
    cycles(hold_edges);

    // reset after release, then again mid-count
    #(CLOCK_PERIOD / 4.0) rst_n = 1'b0;
    cycles(3);
    #(CLOCK_PERIOD / 4.0) rst_n = 1'b1;
    cycles(hold_edges / 3);
    #(CLOCK_PERIOD / 8.0) clk = 1'b1;
    #(CLOCK_PERIOD / 8.0) rst_n = 1'b0;
    #(CLOCK_PERIOD / 4.0) clk = 1'b0;
    cycles(2);

    // short reset with the clock stopped, then release and count to the end
    #(CLOCK_PERIOD / 4.0) rst_n = 1'b1;
    #(CLOCK_PERIOD);
    rst_n = 1'b0;
    #(CLOCK_PERIOD / 16.0) rst_n = 1'b1;
    #(2.0 * CLOCK_PERIOD);
    cycles(2 * hold_edges);

    // reset inside the fast window, then the whole window and beyond
    #(CLOCK_PERIOD / 4.0) rst_n = 1'b0;
    cycles(2);
    #(CLOCK_PERIOD / 4.0) rst_n = 1'b1;
    cycles(hold_edges + fast_edges + hold_edges);

    sampling = 1'b0;
    $display("ctrl_reset unknown = %0d samples = %0d", unknown, samples);
    $finish;
  end

endmodule
