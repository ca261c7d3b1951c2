// Holds the read-out channel in settle mode for a fixed count of clock cycles after reset.
module megcharge_ctrl #(
  parameter int HOLD_CYCLES = 64,   // 1.95 ms at 32.768 kHz
  parameter int FAST_CYCLES = 2048  // 62.5 ms at 32.768 kHz
) (
  input  logic clk,         // always-on 32.768 kHz
  input  logic rst_n,       // asynchronous, active low
  output logic settle_n,    // low holds the channel at vcm
  output logic servo_fast   // high runs the servo's integrator at its fast rate
);

  localparam int WIDTH      = $clog2(HOLD_CYCLES);
  localparam int FAST_WIDTH = $clog2(FAST_CYCLES);

  // RESET RELEASE
  // Asserted at once and released on a clock edge, so the count starts on a whole cycle.
  logic [1:0] release_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= '0;
    else        release_sync <= {release_sync[0], 1'b1};

  // HOLD COUNT
  // settle_n rises on the last count and stays high until the next reset.
  logic [WIDTH-1:0] count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count    <= '0;
      settle_n <= 1'b0;
    end else if (release_sync[1] && !settle_n) begin
      count <= count + 1'b1;
      if (count == WIDTH'(HOLD_CYCLES - 1)) settle_n <= 1'b1;
    end

  // FAST WINDOW
  // servo_fast is set on the hold count's last value, the edge on which settle_n rises, and
  // cleared FAST_CYCLES edges later. It cannot be set again before the next reset, because
  // settle_n is high by then.
  logic [FAST_WIDTH-1:0] fast_count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fast_count <= '0;
      servo_fast <= 1'b0;
    end else if (servo_fast) begin
      fast_count <= fast_count + 1'b1;
      if (fast_count == FAST_WIDTH'(FAST_CYCLES - 1)) servo_fast <= 1'b0;
    end else if (release_sync[1] && !settle_n && count == WIDTH'(HOLD_CYCLES - 1)) begin
      servo_fast <= 1'b1;
    end

endmodule
