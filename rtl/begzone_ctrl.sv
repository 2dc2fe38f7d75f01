// begzone frame controller
`timescale 1ns/1ps

module begzone_ctrl (
  input  logic       CLK,
  input  logic       RESET_N,
  input  logic       FRAME,
  input  logic       LEARN,
  input  logic [1:0] HOT_SPEED,
  input  logic [1:0] COLD_SPEED,
  input  logic       Q_MAX,
  input  logic       Q_MIN,
  output logic       PD_RESET,
  output logic       BUFFER_ON,
  output logic       SAMPLE,
  output logic       COMPARE,
  output logic       UPDATE_MAX,
  output logic       UPDATE_MIN,
  output logic       HOLD,
  output logic       BUSY,
  output logic       OVERRUN
);

  // Edges after the strobe edge, 0.5 us each
  localparam logic [4:0] COMPARE_RISE  = 5'd16;
  localparam logic [4:0] COMPARE_FALL  = 5'd18;
  localparam logic [4:0] SAMPLE_FALL   = 5'd19;
  localparam logic [4:0] PD_RESET_RISE = 5'd20;
  localparam logic [4:0] DECIDE        = 5'd21;
  localparam logic [4:0] PD_RESET_FALL = 5'd22;
  localparam logic [4:0] UPDATE_FALL   = 5'd27;
  localparam logic [4:0] SEQUENCE_END  = 5'd28;

  logic [1:0] release_stages;
  logic       reset_released;
  logic       frame_last;
  logic       strobe;
  logic [4:0] elapsed;
  logic [4:0] next_elapsed;
  logic [3:0] frame_count;
  logic [3:0] hot_mask;
  logic [3:0] cold_mask;
  logic       hot_due;
  logic       cold_due;
  logic       update_max_due;
  logic       update_min_due;

  // Synchronise the reset release
  // Release takes two CLK edges, so the sensor must clock twice after RESET_N
  // rises before its first FRAME strobe.
  always_ff @(posedge CLK or negedge RESET_N) begin
    if (!RESET_N)
      release_stages <= 2'b00;
    else
      release_stages <= {release_stages[0], 1'b1};
  end

  assign reset_released = release_stages[1];

  // Detect the FRAME strobe
  // FRAME and the other inputs come from the sensor's logic on CLK, so they need no synchroniser.
  always_ff @(posedge CLK or negedge reset_released) begin
    if (!reset_released)
      frame_last <= 1'b0;
    else
      frame_last <= FRAME;
  end

  assign strobe = FRAME && !frame_last;
  assign next_elapsed = elapsed + 5'd1;

  // Choose the update rate
  // A mask of n - 1 gives f mod n for the power-of-two periods. Code 3 is
  // reserved and runs at the slowest legal rate.
  always_comb begin
    case (HOT_SPEED)
      2'd0:    hot_mask = 4'b0000;
      2'd1:    hot_mask = 4'b0001;
      default: hot_mask = 4'b0011;
    endcase

    case (COLD_SPEED)
      2'd0:    cold_mask = 4'b0011;
      2'd1:    cold_mask = 4'b0111;
      default: cold_mask = 4'b1111;
    endcase
  end

  assign hot_due  = (frame_count & hot_mask) == 4'd0;
  assign cold_due = (frame_count & cold_mask) == 4'd0;
  assign update_max_due = LEARN || (Q_MAX ? hot_due : cold_due);
  assign update_min_due = LEARN || (Q_MIN ? hot_due : cold_due);

  // Run the frame sequence
  always_ff @(posedge CLK or negedge reset_released) begin
    if (!reset_released) begin
      elapsed     <= 5'd0;
      frame_count <= 4'd0;
      BUSY        <= 1'b0;
      OVERRUN     <= 1'b0;
      HOLD        <= 1'b1;
      PD_RESET    <= 1'b0;
      BUFFER_ON   <= 1'b0;
      SAMPLE      <= 1'b0;
      COMPARE     <= 1'b0;
      UPDATE_MAX  <= 1'b0;
      UPDATE_MIN  <= 1'b0;
    end else if (!BUSY) begin
      // Start on a strobe
      if (strobe) begin
        elapsed   <= 5'd0;
        BUSY      <= 1'b1;
        HOLD      <= 1'b0;
        BUFFER_ON <= 1'b1;
        SAMPLE    <= 1'b1;
      end
    end else begin
      // Flag an early strobe
      if (strobe)
        OVERRUN <= 1'b1;

      elapsed <= next_elapsed;

      case (next_elapsed)
        COMPARE_RISE: COMPARE <= 1'b1;
        COMPARE_FALL: COMPARE <= 1'b0;
        SAMPLE_FALL:  SAMPLE   <= 1'b0;
        PD_RESET_RISE: begin
          BUFFER_ON <= 1'b0;
          PD_RESET  <= 1'b1;
        end
        DECIDE: begin
          UPDATE_MAX <= update_max_due;
          UPDATE_MIN <= update_min_due;
        end
        PD_RESET_FALL: PD_RESET <= 1'b0;
        UPDATE_FALL: begin
          UPDATE_MAX <= 1'b0;
          UPDATE_MIN <= 1'b0;
        end
        // Count the frame as it ends, so the first frame after reset updates both bounds.
        SEQUENCE_END: begin
          BUSY        <= 1'b0;
          HOLD        <= 1'b1;
          frame_count <= frame_count + 4'd1;
        end
        default: ;
      endcase
    end
  end

endmodule
