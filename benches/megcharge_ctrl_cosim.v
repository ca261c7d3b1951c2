// Control block with its inputs in one vector and its outputs in another, for d_cosim through Verilator.
module megcharge_ctrl_cosim (
  input  wire [1:0] clk_rst_n,          // {clk, rst_n}, in the order of the bench's bridge
  output wire [1:0] settle_n_servo_fast // {settle_n, servo_fast}, in the order of the bench's bridge
);

  megcharge_ctrl ctrl (
    .clk        (clk_rst_n[1]),
    .rst_n      (clk_rst_n[0]),
    .settle_n   (settle_n_servo_fast[1]),
    .servo_fast (settle_n_servo_fast[0])
  );

endmodule
