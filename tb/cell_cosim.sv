// Controller and sensor timing for the whole-cell bench in d_cosim
`timescale 1ns/1ps

// Bit map
// | bit | in_bits | out_bits   |
// |-----|---------|------------|
// | 10  |         | PD_RESET   |
// | 9   |         | BUFFER_ON  |
// | 8   |         | SAMPLE     |
// | 7   |         | COMPARE    |
// | 6   |         | UPDATE_MAX |
// | 5   |         | UPDATE_MIN |
// | 4   |         | HOLD       |
// | 3   |         | BUSY       |
// | 2   |         | OVERRUN    |
// | 1   | Q_MAX   | LEARN      |
// | 0   | Q_MIN   | DIM        |
// The first node of a d_cosim bracket list is the highest bit.

module cell_cosim (
  input  logic [1:0]  in_bits,
  output logic [10:0] out_bits
);

  logic       clk;
  logic       reset_n;
  logic       frame;
  logic       learn;
  logic [1:0] hot_speed;
  logic [1:0] cold_speed;
  logic       dim;

  cell_sensor sensor (
    .CLK        (clk),
    .RESET_N    (reset_n),
    .FRAME      (frame),
    .LEARN      (learn),
    .HOT_SPEED  (hot_speed),
    .COLD_SPEED (cold_speed),
    .DIM        (dim)
  );

  begzone_ctrl_cosim controller (
    .in_bits  ({clk, reset_n, frame, learn, hot_speed, cold_speed, in_bits}),
    .out_bits (out_bits[10:2])
  );

  assign out_bits[1] = learn;
  assign out_bits[0] = dim;

endmodule
