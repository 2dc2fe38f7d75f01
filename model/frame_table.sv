// begzone model frame table
`timescale 1ns/1ps

module frame_table;
  import begzone_model_parameters::*;

  localparam real HALF_PERIOD = 250.0;
  localparam int  BURST_EDGES = 30;
  localparam real BRIGHT = 0.9;
  localparam int  LEARN_FRAMES = 12;
  localparam int  STEADY_FRAMES = 20;

  logic       CLK;
  logic       RESET_N;
  logic       FRAME;
  logic       LEARN;
  logic [1:0] HOT_SPEED;
  logic [1:0] COLD_SPEED;
  logic       Q_MAX;
  logic       Q_MIN;
  logic       PD_RESET;
  logic       BUFFER_ON;
  logic       SAMPLE;
  logic       COMPARE;
  logic       UPDATE_MAX;
  logic       UPDATE_MIN;
  logic       HOLD;
  logic       BUSY;
  logic       OVERRUN;

  real   level;
  real   vmax;
  real   vmin;
  logic  dim;
  real   frame_time;
  real   step;
  int    frame;
  string stimulus;
  real   vp_read;
  real   vmax_read;
  real   vmin_read;

  begzone_ctrl controller (.*);

  begzone_pixel_model pixel (
    .LEVEL      (level),
    .SAMPLE     (SAMPLE),
    .COMPARE    (COMPARE),
    .UPDATE_MAX (UPDATE_MAX),
    .UPDATE_MIN (UPDATE_MIN),
    .VMAX       (vmax),
    .VMIN       (vmin),
    .Q_MAX      (Q_MAX),
    .Q_MIN      (Q_MIN)
  );

  // Read the levels as COMPARE rises and the flags as it falls
  always @(posedge COMPARE) begin
    #1;
    vp_read = pixel.vp;
    vmax_read = vmax;
    vmin_read = vmin;
  end

  always @(negedge COMPARE)
    if (COMPARE === 1'b0 && RESET_N === 1'b1)
      $display("frame %0d learn %0d dim %0d vp %.5f vmax %.5f vmin %.5f qmax %0d qmin %0d",
               frame, LEARN, dim, vp_read, vmax_read, vmin_read, Q_MAX, Q_MIN);

  // Give one clock edge
  task automatic clock_edge;
    CLK = 1'b1;
    #HALF_PERIOD;
    CLK = 1'b0;
    #HALF_PERIOD;
  endtask

  // Run one frame at a level
  // FRAME is held for two edges, and the burst stops after the sequence.
  task automatic run_frame(input real frame_level, input logic learn_now, input logic dim_now);
    frame++;
    level = frame_level;
    LEARN = learn_now;
    dim = dim_now;
    FRAME = 1'b1;
    for (int edge_index = 0; edge_index < BURST_EDGES; edge_index++) begin
      clock_edge();
      if (edge_index == 1)
        FRAME = 1'b0;
    end
    #(frame_time - 2.0 * HALF_PERIOD * BURST_EDGES);
  endtask

  // Learn, then hold still
  task automatic settle(input real frame_level, input logic dim_now);
    repeat (LEARN_FRAMES) run_frame(frame_level, 1'b1, dim_now);
    repeat (STEADY_FRAMES) run_frame(frame_level, 1'b0, dim_now);
  endtask

  // Step up and down by 300 mV, learning again between the steps
  task automatic run_step;
    settle(BRIGHT, 1'b0);
    repeat (60) run_frame(BRIGHT + step, 1'b0, 1'b1);
    repeat (LEARN_FRAMES) run_frame(BRIGHT + step, 1'b1, 1'b1);
    repeat (60) run_frame(BRIGHT, 1'b0, 1'b0);
  endtask

  // Ramp 150 mV up and back at 1 mV a frame
  task automatic run_ramp;
    settle(BRIGHT, 1'b0);
    for (int index = 1; index <= 150; index++)
      run_frame(BRIGHT + 1e-3 * index, 1'b0, 1'b0);
    repeat (20) run_frame(BRIGHT + 0.15, 1'b0, 1'b0);
    for (int index = 149; index >= 0; index--)
      run_frame(BRIGHT + 1e-3 * index, 1'b0, 1'b0);
    repeat (20) run_frame(BRIGHT, 1'b0, 1'b0);
  endtask

  // Pulse 300 mV up for 4 frames in every 24
  task automatic run_pulse;
    settle(BRIGHT, 1'b0);
    repeat (12) begin
      repeat (4) run_frame(BRIGHT + step, 1'b0, 1'b1);
      repeat (20) run_frame(BRIGHT, 1'b0, 1'b0);
    end
  endtask

  // Learn, then hold still for the steady_frames parameter
  task automatic run_steady;
    repeat (LEARN_FRAMES) run_frame(BRIGHT, 1'b1, 1'b0);
    repeat (int'(value("steady_frames"))) run_frame(BRIGHT, 1'b0, 1'b0);
  endtask

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus))
      stimulus = "step";
    frame_time = 1e9 / value("fps");
    step = 1e-3 * value("step_mv");
    HOT_SPEED = 2'(int'(value("hot_speed")));
    COLD_SPEED = 2'(int'(value("cold_speed")));
    $display("model: %s stimulus, %0.1f fps, HOT_SPEED %0d, COLD_SPEED %0d",
             stimulus, value("fps"), HOT_SPEED, COLD_SPEED);

    // Reset the controller
    frame = 0;
    level = BRIGHT;
    dim = 1'b0;
    CLK = 1'b0;
    FRAME = 1'b0;
    LEARN = 1'b1;
    RESET_N = 1'b0;
    #100;
    clock_edge();
    RESET_N = 1'b1;
    repeat (3) clock_edge();

    if (stimulus == "step")
      run_step();
    else if (stimulus == "ramp")
      run_ramp();
    else if (stimulus == "pulse")
      run_pulse();
    else if (stimulus == "steady")
      run_steady();
    else
      $fatal(1, "model: no stimulus named %s", stimulus);
    $display("model: %0d frames", frame);
    $finish;
  end

endmodule
