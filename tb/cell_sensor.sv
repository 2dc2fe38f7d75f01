// Sensor timing for the whole-cell testbench
`timescale 1ns/1ps

module cell_sensor #(
  parameter int  FRAMES     = 68,
  parameter real FRAME_NS   = 33333333.3,
  parameter real START_NS   = 20000.0,
  parameter int  BURST      = 36,
  parameter int  HOT_CODE   = 0,
  parameter int  COLD_CODE  = 2
) (
  output logic       CLK,
  output logic       RESET_N,
  output logic       FRAME,
  output logic       LEARN,
  output logic [1:0] HOT_SPEED,
  output logic [1:0] COLD_SPEED,
  output logic       DIM
);

  // Frame schedule: learn 12, steady 20, step up and 12, learn 12, step down and 12
  function automatic logic learn_in(int frame);
    return (frame >= 1 && frame <= 12) || (frame >= 45 && frame <= 56);
  endfunction

  function automatic logic dim_in(int frame);
    return frame >= 33 && frame <= 56;
  endfunction

  int frame;
  real next_ns;

  initial begin
    CLK        = 1'b0;
    RESET_N    = 1'b0;
    FRAME      = 1'b0;
    LEARN      = 1'b0;
    DIM        = 1'b0;
    HOT_SPEED  = 2'(HOT_CODE);
    COLD_SPEED = 2'(COLD_CODE);

    // Reset with the clock running, then release and clock twice more
    repeat (6) begin
      #250 CLK = 1'b1;
      #250 CLK = 1'b0;
    end
    RESET_N = 1'b1;
    repeat (6) begin
      #250 CLK = 1'b1;
      #250 CLK = 1'b0;
    end

    for (frame = 1; frame <= FRAMES; frame++) begin
      next_ns = START_NS + (frame - 1) * FRAME_NS;
      #(next_ns - $realtime);
      LEARN = learn_in(frame);
      $display("sensor: frame %0d at %0.6f s, learn %0d, dim %0d", frame, $realtime * 1e-9, LEARN, DIM);

      // Burst the clock with a two-cycle FRAME after the first edge
      for (int edge_count = 0; edge_count < BURST; edge_count++) begin
        #250 CLK = 1'b1;
        #250 CLK = 1'b0;
        if (edge_count == 0)
          FRAME = 1'b1;
        if (edge_count == 2)
          FRAME = 1'b0;

        // Change the light during the pixel reset, so the next integration sees it
        if (edge_count == 22)
          DIM = dim_in(frame + 1);
      end
    end
  end

endmodule
