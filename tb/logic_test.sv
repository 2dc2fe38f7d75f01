// begzone controller logic test around the pixel model
`timescale 1ns/1ps

module logic_test;
  import begzone_model_parameters::*;

  localparam real HALF_PERIOD = 250.0;
  localparam int  BURST_EDGES = 30;
  localparam logic [8:0] IDLE = 9'b000000100;
  localparam real BRIGHT = 0.9;
  localparam real VDD = 1.8;

  // Edges of the frame sequence after the strobe edge, 0.5 us each
  localparam int COMPARE_RISE  = 16;
  localparam int COMPARE_FALL  = 18;
  localparam int SAMPLE_FALL   = 19;
  localparam int BUFFER_FALL   = 20;
  localparam int DECIDE        = 21;
  localparam int PD_RESET_FALL = 22;
  localparam int UPDATE_FALL   = 27;
  localparam int SEQUENCE_END  = 28;

  `include "ctrl_harness.svh"

  real   level;
  real   vmax;
  real   vmin;
  real   frame_time;
  int    frames_since_reset;
  logic  overrun_expected;
  string section;
  int    flags_seen;
  int    strobe_edges[5] = '{3, COMPARE_RISE, DECIDE, UPDATE_FALL, SEQUENCE_END};
  int    reset_edges[8] = '{0, 10, COMPARE_RISE + 1, SAMPLE_FALL, DECIDE, DECIDE + 3, UPDATE_FALL, SEQUENCE_END};

  // Updates seen by the rule check, for coverage
  int hot_updates;
  int hot_skips;
  int cold_updates;
  int cold_skips;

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

  // Update periods of the speed codes
  // Code 3 is reserved and is taken as the slowest legal period.
  function automatic int hot_period(input logic [1:0] code);
    case (code)
      2'd0: return 1;
      2'd1: return 2;
      2'd2: return 4;
      2'd3: return 4;
      default: return 0;
    endcase
  endfunction

  function automatic int cold_period(input logic [1:0] code);
    case (code)
      2'd0: return 4;
      2'd1: return 8;
      2'd2: return 16;
      2'd3: return 16;
      default: return 0;
    endcase
  endfunction

  // Update rule for one bound, with f the strobes counted since reset
  function automatic logic update_due(input int f, input logic flag);
    if (LEARN === 1'b1)
      return 1'b1;
    if (flag === 1'b1)
      return f % hot_period(HOT_SPEED) == 0;
    if (flag === 1'b0)
      return f % cold_period(COLD_SPEED) == 0;
    return 1'bx;
  endfunction

  // Outputs expected after an edge of the sequence
  function automatic logic [8:0] expected_outputs(input int edge_index, input logic due_max,
                                                  input logic due_min, input logic overrun);
    logic pd_reset;
    logic buffer_on;
    logic sample;
    logic compare;
    logic updating;
    logic busy;
    pd_reset  = edge_index >= BUFFER_FALL && edge_index < PD_RESET_FALL;
    buffer_on = edge_index < BUFFER_FALL;
    sample    = edge_index < SAMPLE_FALL;
    compare   = edge_index >= COMPARE_RISE && edge_index < COMPARE_FALL;
    updating  = edge_index >= DECIDE && edge_index < UPDATE_FALL;
    busy      = edge_index < SEQUENCE_END;
    return {pd_reset, buffer_on, sample, compare, due_max && updating, due_min && updating,
            !busy, busy, overrun};
  endfunction

  // Count a decision for coverage
  task automatic count_decision(input logic flag, input logic due);
    if (LEARN === 1'b1)
      return;
    if (flag === 1'b1 && due === 1'b1)
      hot_updates++;
    else if (flag === 1'b1)
      hot_skips++;
    else if (due === 1'b1)
      cold_updates++;
    else
      cold_skips++;
  endtask

  // Reset with both bounds at given levels
  // RESET_N is released between edges, and two more edges release the controller.
  task automatic power_on(input real vmax_level, input real vmin_level);
    RESET_N = 1'b0;
    FRAME = 1'b0;
    pixel.power_on(vmax_level, vmin_level);
    #1;
    check(outputs === IDLE, $sformatf("%s: outputs in reset %b", section, outputs));
    repeat (2) begin
      CLK = 1'b1;
      #HALF_PERIOD;
      CLK = 1'b0;
      #HALF_PERIOD;
    end
    RESET_N = 1'b1;
    repeat (3) begin
      CLK = 1'b1;
      #HALF_PERIOD;
      CLK = 1'b0;
      #HALF_PERIOD;
    end
    check(outputs === IDLE, $sformatf("%s: outputs after release %b", section, outputs));
    frames_since_reset = 0;
    overrun_expected = 1'b0;
  endtask

  // Run one frame and check every edge against the frame sequence
  // A second strobe is given at strobe_edge and RESET_N is asserted after
  // reset_edge, when either is 0 or more.
  task automatic run_frame(input real frame_level, input logic learn_now,
                           input int strobe_edge = -1, input int reset_edge = -1);
    realtime start;
    logic due_max;
    logic due_min;
    logic in_reset;
    logic [8:0] expected;
    int last_edge;
    int f;

    start = $realtime;
    level = frame_level;
    LEARN = learn_now;
    f = frames_since_reset % 16;
    due_max = 1'b0;
    due_min = 1'b0;
    in_reset = 1'b0;
    // Clock on past a late strobe, so that FRAME is seen low again
    last_edge = BURST_EDGES - 1;
    if (strobe_edge + 2 > last_edge)
      last_edge = strobe_edge + 2;
    if (reset_edge + 6 > last_edge)
      last_edge = reset_edge + 6;

    FRAME = 1'b1;
    #100;
    for (int edge_index = 0; edge_index <= last_edge; edge_index++) begin
      // Take the rule's decision from the flags at the deciding edge
      if (edge_index == DECIDE && !in_reset) begin
        due_max = update_due(f, Q_MAX);
        due_min = update_due(f, Q_MIN);
        count_decision(Q_MAX, due_max);
        count_decision(Q_MIN, due_min);
      end

      CLK = 1'b1;
      #1;
      if (edge_index == strobe_edge && !in_reset)
        overrun_expected = 1'b1;
      expected = in_reset ? IDLE : expected_outputs(edge_index, due_max, due_min, overrun_expected);
      check(outputs === expected, $sformatf("%s: frame %0d edge %0d expected %b got %b",
                                            section, frames_since_reset, edge_index, expected, outputs));
      if (edge_index == COMPARE_FALL && !in_reset)
        flags_seen += (Q_MAX === 1'b1) + (Q_MIN === 1'b1);
      #(HALF_PERIOD - 1.0);
      CLK = 1'b0;
      FRAME = edge_index == 0 || (strobe_edge >= 0 && (edge_index == strobe_edge - 1 || edge_index == strobe_edge));

      // Assert RESET_N between edges, and release it two edges later
      if (edge_index == reset_edge) begin
        #100;
        RESET_N = 1'b0;
        #1;
        check(outputs === IDLE, $sformatf("%s: RESET_N after edge %0d gives %b", section, edge_index, outputs));
        in_reset = 1'b1;
        overrun_expected = 1'b0;
        #(HALF_PERIOD - 101.0);
      end else if (in_reset && edge_index == reset_edge + 2) begin
        #100;
        RESET_N = 1'b1;
        #(HALF_PERIOD - 100.0);
      end else begin
        #HALF_PERIOD;
      end
    end

    if (in_reset)
      frames_since_reset = 0;
    else
      frames_since_reset++;
    #(frame_time - ($realtime - start));
  endtask

  // Check both bounds after learning
  // Twelve updates leave (1 - alpha)^12 of the start distance, and the
  // injection adds injection / alpha; 1 mV is left for drift.
  task automatic check_learned(input real vmax_start, input real vmin_start);
    real limit_max;
    real limit_min;
    limit_max = (1.0 - value("alpha_max")) ** 12 * (vmax_start > level ? vmax_start - level : level - vmax_start)
              + (value("injection_max_mv") < 0 ? -value("injection_max_mv") : value("injection_max_mv")) * 1e-3 / value("alpha_max")
              + 1e-3;
    limit_min = (1.0 - value("alpha_min")) ** 12 * (vmin_start > level ? vmin_start - level : level - vmin_start)
              + (value("injection_min_mv") < 0 ? -value("injection_min_mv") : value("injection_min_mv")) * 1e-3 / value("alpha_min")
              + 1e-3;
    check((vmax > level ? vmax - level : level - vmax) <= limit_max,
          $sformatf("%s: VMAX %.4f V after learning from %.2f V at V_P %.2f V, limit %.2f mV",
                    section, vmax, vmax_start, level, limit_max * 1e3));
    check((vmin > level ? vmin - level : level - vmin) <= limit_min,
          $sformatf("%s: VMIN %.4f V after learning from %.2f V at V_P %.2f V, limit %.2f mV",
                    section, vmin, vmin_start, level, limit_min * 1e3));
  endtask

  // Learn from a power-on state, then hold still
  task automatic learn_from(input real vmax_start, input real vmin_start, input real vp_level);
    section = $sformatf("learn from VMAX %.2f V, VMIN %.2f V at V_P %.2f V", vmax_start, vmin_start, vp_level);
    power_on(vmax_start, vmin_start);
    repeat (12) run_frame(vp_level, 1'b1);
    check_learned(vmax_start, vmin_start);
    flags_seen = 0;
    repeat (20) run_frame(vp_level, 1'b0);
    check(flags_seen == 0, $sformatf("%s: %0d flags in 20 steady frames", section, flags_seen));
    $display("logic: %s, %.2f and %.2f mV left, %0d flags in 20 steady frames",
             section, (vmax - vp_level) * 1e3, (vmin - vp_level) * 1e3, flags_seen);
  endtask

  // Run both bounds hot and cold at a pair of speed codes
  // V_P rises 60 mV a frame for 8 frames, which keeps VMAX hot at every
  // code, falls for 16, which makes VMIN hot, rises back and holds for 32
  // frames, so that cold updates come at every phase of n_C.
  task automatic speed_codes(input logic [1:0] hot_code, input logic [1:0] cold_code);
    real vp_level;
    HOT_SPEED = hot_code;
    COLD_SPEED = cold_code;
    section = $sformatf("HOT_SPEED %0d, COLD_SPEED %0d", hot_code, cold_code);
    power_on(BRIGHT, BRIGHT);
    repeat (12) run_frame(BRIGHT, 1'b1);

    hot_updates = 0;
    hot_skips = 0;
    cold_updates = 0;
    cold_skips = 0;
    vp_level = BRIGHT;
    repeat (8) begin
      vp_level += 0.06;
      run_frame(vp_level, 1'b0);
    end
    repeat (16) begin
      vp_level -= 0.06;
      run_frame(vp_level, 1'b0);
    end
    repeat (8) begin
      vp_level += 0.06;
      run_frame(vp_level, 1'b0);
    end
    repeat (32) run_frame(vp_level, 1'b0);

    check(hot_updates > 0 && cold_updates > 0 && cold_skips > 0
          && (hot_skips > 0 || hot_period(hot_code) == 1),
          $sformatf("%s: the stimulus gave %0d hot updates, %0d hot skips, %0d cold updates, %0d cold skips",
                    section, hot_updates, hot_skips, cold_updates, cold_skips));
    $display("logic: %s (n_H = %0d, n_C = %0d), %0d hot and %0d cold updates, %0d and %0d frames without",
             section, hot_period(hot_code), cold_period(cold_code), hot_updates, cold_updates,
             hot_skips, cold_skips);
  endtask

  // Give a second strobe during BUSY
  // The counter must not count it, so the cold updates keep their phase over
  // the 20 frames after it, and OVERRUN stays set until RESET_N.
  task automatic frame_during_busy(input int strobe_edge);
    HOT_SPEED = 2'd0;
    COLD_SPEED = 2'd2;
    section = $sformatf("FRAME at edge %0d during BUSY", strobe_edge);
    power_on(BRIGHT, BRIGHT);
    repeat (12) run_frame(BRIGHT, 1'b1);
    repeat (3) run_frame(BRIGHT, 1'b0);
    run_frame(BRIGHT, 1'b0, strobe_edge);
    check(OVERRUN === 1'b1, $sformatf("%s: OVERRUN is %b after the frame", section, OVERRUN));
    repeat (20) run_frame(BRIGHT, 1'b0);
    check(OVERRUN === 1'b1, $sformatf("%s: OVERRUN is %b 20 frames later", section, OVERRUN));
    power_on(vmax, vmin);
    check(OVERRUN === 1'b0, $sformatf("%s: OVERRUN is %b after RESET_N", section, OVERRUN));
    $display("logic: %s, OVERRUN set until RESET_N", section);
  endtask

  // Assert RESET_N in the middle of a frame
  // A second strobe at edge 3 sets OVERRUN first where the reset comes
  // later. The first frame after reset has f = 0 and updates both bounds.
  task automatic reset_in_frame(input int reset_edge);
    HOT_SPEED = 2'd0;
    COLD_SPEED = 2'd2;
    section = $sformatf("RESET_N after edge %0d", reset_edge);
    power_on(BRIGHT, BRIGHT);
    repeat (12) run_frame(BRIGHT, 1'b1);
    repeat (5) run_frame(BRIGHT, 1'b0);
    run_frame(BRIGHT, 1'b0, reset_edge > 3 ? 3 : -1, reset_edge);
    repeat (20) run_frame(BRIGHT, 1'b0);
    $display("logic: %s, every output idle at once and 20 frames after", section);
  endtask

  initial begin
    passed = 0;
    failed = 0;
    frame_time = 1e9 / value("fps");
    CLK = 1'b0;
    LEARN = 1'b0;
    HOT_SPEED = 2'd0;
    COLD_SPEED = 2'd2;
    level = BRIGHT;

    // Let the model read its parameters before its state is set
    #1;

    // Learn from power-on states across the supply
    for (int top = 0; top < 3; top++)
      for (int bottom = 0; bottom < 3; bottom++)
        for (int light = 0; light < 2; light++)
          learn_from(top * VDD / 2, bottom * VDD / 2, light == 0 ? 0.85 : 1.25);

    // Every pair of speed codes
    for (int hot_code = 0; hot_code < 4; hot_code++)
      for (int cold_code = 0; cold_code < 4; cold_code++)
        speed_codes(hot_code[1:0], cold_code[1:0]);

    // FRAME during BUSY
    foreach (strobe_edges[index])
      frame_during_busy(strobe_edges[index]);

    // RESET_N in mid-frame
    foreach (reset_edges[index])
      reset_in_frame(reset_edges[index]);

    $display("logic: %0d checks passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
