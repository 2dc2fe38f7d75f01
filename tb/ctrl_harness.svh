// Controller, its ports and the result count, shared by the Icarus tests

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

  logic [8:0] outputs;
  int passed;
  int failed;

  begzone_ctrl controller (.*);

  assign outputs = {PD_RESET, BUFFER_ON, SAMPLE, COMPARE, UPDATE_MAX, UPDATE_MIN, HOLD, BUSY, OVERRUN};

  // Record a result
  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s", message);
    end
  endtask

  // Print the count and end, failing on any miss
  task automatic finish_test(input string name);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "%s failed", name);
    $finish;
  endtask
