// Control block whose counts, settle_n and servo_fast are reset only on a clock edge.
module megcharge_ctrl #(
  parameter int HOLD_CYCLES = 64,
  parameter int FAST_CYCLES = 2048
) (
  input  logic clk,
  input  logic rst_n,
  output logic settle_n,
  output logic servo_fast
);

  localparam int WIDTH      = $clog2(HOLD_CYCLES);
  localparam int FAST_WIDTH = $clog2(FAST_CYCLES);

  logic [1:0] release_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= '0;
    else        release_sync <= {release_sync[0], 1'b1};

  // Unknown from power-up until the first clock edge under reset
  logic [WIDTH-1:0] count;

  always_ff @(posedge clk)
    if (!rst_n) begin
      count    <= '0;
      settle_n <= 1'b0;
    end else if (release_sync[1] && !settle_n) begin
      count <= count + 1'b1;
      if (count == WIDTH'(HOLD_CYCLES - 1)) settle_n <= 1'b1;
    end

  logic [FAST_WIDTH-1:0] fast_count;

  always_ff @(posedge clk)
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
