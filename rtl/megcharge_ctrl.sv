// Holds the read-out channel in settle mode for a fixed count of clock cycles after reset.
module megcharge_ctrl #(
  parameter int HOLD_CYCLES = 64  // 1.95 ms at 32.768 kHz
) (
  input  logic clk,       // always-on 32.768 kHz
  input  logic rst_n,     // asynchronous, active low
  output logic settle_n   // low holds the channel at vcm
);

  localparam int WIDTH = $clog2(HOLD_CYCLES);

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

endmodule
