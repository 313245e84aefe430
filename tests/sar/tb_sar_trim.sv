`timescale 1ns / 1ps

module tb_sar_trim;

  localparam logic [4:0] MID_CODE = 5'b10000;
  localparam int STEP_CLOCKS   = 8;
  localparam int START_TO_DONE = 51;   // two synchroniser edges, one to load, a wake step and five steps of eight
  localparam int TIMEOUT       = 200;
  localparam realtime SETTLE   = 5.0;  // output check after a reset edge, ns

  logic       clk        = 1'b0;
  logic       rst_n      = 1'b1;
  logic       trim_start = 1'b0;
  logic       cmp        = 1'b0;
  logic [4:0] trim_code;
  logic       trim_done;
  logic       cmp_en;

  realtime period    = 100.0;          // 10 MHz
  realtime cmp_delay = 250.0;
  int      target    = 0;

  int failures        = 0;
  int unknown_outputs = 0;

  sar_trim dut (.*);

  always #(period / 2) clk = ~clk;

  // COMPARATOR MODEL
  // cmp is 1 while the code is at or below the target, so a correct search
  // ends on the target itself. Each change reaches cmp only cmp_delay later,
  // and until then cmp still shows the decision on the previous code. A
  // disabled comparator holds cmp low, and one just enabled needs cmp_delay.
  always @(trim_code, target, cmp_en)
    cmp <= #(cmp_delay) ((cmp_en && trim_code <= target) === 1'b1);

  // CHECKS
  // Icarus 13 misjudges $isunknown on a concatenation, so the outputs are
  // gathered into one vector first.
  function automatic bit outputs_unknown();
    logic [6:0] outputs;
    outputs = {trim_code, trim_done, cmp_en};
    return $isunknown(outputs);
  endfunction

  task automatic fail(string message);
    failures++;
    $display("FAIL %t: %s", $realtime, message);
  endtask

  task automatic check_reset_state(string label);
    if (outputs_unknown()) begin
      unknown_outputs++;
      $display("UNKNOWN %t: %s, code %b, done %b", $realtime, label, trim_code, trim_done);
    end else if (trim_code !== MID_CODE || trim_done !== 1'b0 || cmp_en !== 1'b0) begin
      fail($sformatf("%s: code %b, done %b, cmp_en %b", label, trim_code, trim_done, cmp_en));
    end
  endtask

  // Outputs are watched on every falling clock edge once the power-on reset is
  // asserted. The code must not move while trim_done is high, and a step code
  // other than the mid code must have been held for a whole step.
  bit         watching = 1'b0;
  logic [4:0] last_code;
  logic       last_done = 1'b0;
  int         clocks_since_change = 0;

  always @(negedge clk) begin
    if (watching) begin
      if (outputs_unknown()) begin
        unknown_outputs++;
        $display("UNKNOWN %t: code %b, done %b", $realtime, trim_code, trim_done);
      end

      if (rst_n && last_done === 1'b1 && trim_done === 1'b1 && trim_code !== last_code)
        fail($sformatf("code moved from %b to %b with trim_done high", last_code, trim_code));

      if (trim_done === 1'b1 && cmp_en !== 1'b0)
        fail("comparator enabled with trim_done high");

      if (trim_code !== last_code) begin
        if (rst_n && trim_code !== MID_CODE && clocks_since_change < STEP_CLOCKS)
          fail($sformatf("code %b held only %0d clocks", last_code, clocks_since_change));
        clocks_since_change = 0;
      end
      clocks_since_change++;
    end
    last_code = trim_code;
    last_done = trim_done;
  end

  // STIMULUS
  // trim_start rises at a fraction of a period after a rising clock edge, so
  // the pulse is asynchronous to the clock but lasts a whole number of clocks.
  task automatic raise_start(int clocks_high, real phase);
    @(posedge clk);
    #(phase * period);
    trim_start = 1'b1;
    fork
      begin
        #(clocks_high * period);
        trim_start = 1'b0;
      end
    join_none
  endtask

  // Counts rising clock edges from trim_start rising until trim_done is seen
  // high again after it went low. The comparator must be enabled from the
  // third edge, once the start has passed its synchroniser, until done.
  task automatic wait_done(output int latency);
    bit seen_low = 1'b0;
    latency = 0;
    while (latency < TIMEOUT) begin
      @(posedge clk);
      latency++;
      @(negedge clk);
      if (trim_done === 1'b0)
        seen_low = 1'b1;
      else if (seen_low && trim_done === 1'b1)
        return;
      if (latency >= 3 && trim_done === 1'b0 && cmp_en !== 1'b1)
        fail($sformatf("comparator disabled during a search, %0d clocks after the start", latency));
    end
    fail("trim_done never followed trim_start");
  endtask

  task automatic check_search(int new_target, int clocks_high, real phase, string label);
    int latency;
    target = new_target;
    raise_start(clocks_high, phase);
    wait_done(latency);
    if (trim_code !== new_target[4:0])
      fail($sformatf("%s: target %0d gave code %0d", label, new_target, trim_code));
    if (latency != START_TO_DONE)
      fail($sformatf("%s: target %0d done after %0d clocks, expected %0d",
                     label, new_target, latency, START_TO_DONE));
    repeat (4) @(posedge clk);
  endtask

  task automatic sweep_targets(int clocks_high, string label);
    for (int t = 0; t < 32; t++)
      check_search(t, clocks_high, 0.1 + 0.8 * (t % 5) / 4.0, label);
  endtask

  // CASES
  initial begin
    $timeformat(-9, 1, " ns", 12);

    // Power-on reset
    #1 rst_n = 1'b0;
    watching = 1'b1;
    #(SETTLE) check_reset_state("during reset");
    #(4.37 * period) check_reset_state("late in reset");
    rst_n = 1'b1;
    #(SETTLE) check_reset_state("after reset release");
    repeat (10) @(posedge clk);
    #(SETTLE) check_reset_state("idle after reset");

    // Every target at 10 MHz with the comparator 250 ns late
    sweep_targets(3, "10 MHz, cmp 250 ns late");

    // Comparator just inside the 400 ns allowance
    cmp_delay = 390.0;
    sweep_targets(3, "10 MHz, cmp 390 ns late");
    cmp_delay = 250.0;

    // trim_start held exactly two clocks at three phases
    check_search(13, 2, 0.05, "two-clock start, early phase");
    check_search(18, 2, 0.50, "two-clock start, mid phase");
    check_search(31, 2, 0.95, "two-clock start, late phase");

    // Start during a search, in its third step, with a new target
    target = 9;
    raise_start(3, 0.3);
    repeat (3) @(negedge clk);  // done of the last search falls on the third edge
    repeat (19) begin
      @(negedge clk);
      if (trim_done !== 1'b0) fail("trim_done high during a search");
    end
    check_search(26, 3, 0.6, "restart during a search");

    // Reset in the middle of a search
    target = 5;
    raise_start(3, 0.3);
    repeat (25) @(posedge clk);
    #(0.61 * period) rst_n = 1'b0;
    #(SETTLE) check_reset_state("reset during a search");
    #(2.5 * period) check_reset_state("held reset during a search");
    rst_n = 1'b1;
    #(SETTLE) check_reset_state("after release during a search");
    repeat (60) @(posedge clk);
    #(SETTLE) check_reset_state("idle after a search was reset");
    check_search(22, 3, 0.4, "search after reset");

    // Every target at 1 MHz with two-clock starts
    @(posedge clk) period = 1000.0;
    repeat (2) @(posedge clk);
    sweep_targets(2, "1 MHz, cmp 250 ns late");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
