// begzone controller for d_cosim
`timescale 1ns/1ps

// Bit map
// | bit | in_bits    | out_bits   |
// |-----|------------|------------|
// | 9   | CLK        |            |
// | 8   | RESET_N    | PD_RESET   |
// | 7   | FRAME      | BUFFER_ON  |
// | 6   | LEARN      | SAMPLE     |
// | 5   | HOT_SPEED1 | COMPARE    |
// | 4   | HOT_SPEED0 | UPDATE_MAX |
// | 3   | COLD_SPEED1| UPDATE_MIN |
// | 2   | COLD_SPEED0| HOLD       |
// | 1   | Q_MAX      | BUSY       |
// | 0   | Q_MIN      | OVERRUN    |
// The first node of a d_cosim bracket list is the highest bit, so the
// instance lists the nodes from the top of this table down.

module begzone_ctrl_cosim (
  input  logic [9:0] in_bits,
  output logic [8:0] out_bits
);

  begzone_ctrl controller (
    .CLK        (in_bits[9]),
    .RESET_N    (in_bits[8]),
    .FRAME      (in_bits[7]),
    .LEARN      (in_bits[6]),
    .HOT_SPEED  (in_bits[5:4]),
    .COLD_SPEED (in_bits[3:2]),
    .Q_MAX      (in_bits[1]),
    .Q_MIN      (in_bits[0]),
    .PD_RESET   (out_bits[8]),
    .BUFFER_ON  (out_bits[7]),
    .SAMPLE     (out_bits[6]),
    .COMPARE    (out_bits[5]),
    .UPDATE_MAX (out_bits[4]),
    .UPDATE_MIN (out_bits[3]),
    .HOLD       (out_bits[2]),
    .BUSY       (out_bits[1]),
    .OVERRUN    (out_bits[0])
  );

endmodule
