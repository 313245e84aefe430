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
  logic       en         = 1'b1;
  logic [4:0] trim_code;
  logic       trim_done;
  logic       cmp_en;

  realtime period    = 100.0;          // 10 MHz
  realtime cmp_delay = 250.0;
  int      target    = 0;
  bit      clock_run = 1'b1;           // the chip stops trim_clk while en is low

  int failures        = 0;
  int unknown_outputs = 0;

  sar_trim dut (.*);

  always #(period / 2) clk = clock_run ? ~clk : 1'b0;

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

  // Outputs must stay exactly as given for a number of falling clock edges,
  // with the comparator disabled.
  task automatic check_held(logic [4:0] code, logic done, int clocks, string label);
    repeat (clocks) begin
      @(negedge clk);
      if (trim_code !== code || trim_done !== done || cmp_en !== 1'b0) begin
        fail($sformatf("%s: code %b, done %b, cmp_en %b, expected code %b, done %b, cmp_en 0",
                       label, trim_code, trim_done, cmp_en, code, done));
        return;
      end
    end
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

    // en low after a search: code and done held, clock running, then stopped
    check_search(21, 3, 0.3, "search before en low");
    @(posedge clk) #(0.4 * period) en = 1'b0;
    #(SETTLE) if (cmp_en !== 1'b0) fail("comparator enabled with en low");
    check_held(5'd21, 1'b1, 20, "en low, clock running");
    @(negedge clk) clock_run = 1'b0;
    #(30 * period);
    if (trim_code !== 5'd21 || trim_done !== 1'b1 || cmp_en !== 1'b0)
      fail($sformatf("en low, clock stopped: code %b, done %b, cmp_en %b", trim_code, trim_done, cmp_en));
    en = 1'b1;
    #(3 * period) clock_run = 1'b1;
    check_held(5'd21, 1'b1, 20, "en back high after a stopped clock");
    check_search(6, 3, 0.7, "search after en was low");

    // 50 ns en-low pulse in the third step: the search ends, the code stays
    begin
      logic [4:0] aborted_code;
      target = 9;
      raise_start(3, 0.3);
      repeat (30) @(posedge clk);
      #(0.25 * period) en = 1'b0;
      #(SETTLE) if (cmp_en !== 1'b0) fail("comparator enabled during a short en-low pulse");
      #(50.0 - SETTLE) en = 1'b1;
      @(negedge clk) aborted_code = trim_code;
      check_held(aborted_code, 1'b0, 60, "after a 50 ns en-low pulse mid-step");
    end
    check_search(17, 3, 0.2, "search after a short en-low pulse");

    // trim_start while en is low, then held high across en rising
    @(posedge clk) #(0.6 * period) en = 1'b0;
    raise_start(3, 0.5);
    check_held(5'd17, 1'b1, 30, "trim_start pulse with en low");
    @(posedge clk) #(0.2 * period) trim_start = 1'b1;
    check_held(5'd17, 1'b1, 10, "trim_start high with en low");
    en = 1'b1;
    check_held(5'd17, 1'b1, 30, "trim_start held high across en rising");
    trim_start = 1'b0;
    repeat (4) @(posedge clk);
    check_search(12, 3, 0.4, "search after trim_start with en low");

    // trim_start rising with en low and the clock stopped, held across the restart
    @(posedge clk) #(0.3 * period) en = 1'b0;
    @(negedge clk) clock_run = 1'b0;
    #(5 * period) trim_start = 1'b1;
    #(5 * period) en = 1'b1;
    #(2.5 * period) clock_run = 1'b1;
    check_held(5'd12, 1'b1, 30, "trim_start raised with the clock stopped");
    trim_start = 1'b0;
    repeat (4) @(posedge clk);

    // reset while en is low, released while en is still low
    @(posedge clk) #(0.3 * period) en = 1'b0;
    repeat (3) @(posedge clk);
    #(0.45 * period) rst_n = 1'b0;
    #(SETTLE) check_reset_state("reset with en low");
    #(2.5 * period) rst_n = 1'b1;
    #(SETTLE) check_reset_state("reset released with en low");
    check_held(MID_CODE, 1'b0, 20, "idle after reset with en low");
    en = 1'b1;
    check_held(MID_CODE, 1'b0, 20, "idle after en rose from reset");
    check_search(27, 3, 0.9, "search after reset with en low");

    // Every target at 1 MHz with two-clock starts
    @(posedge clk) period = 1000.0;
    repeat (2) @(posedge clk);
    sweep_targets(2, "1 MHz, cmp 250 ns late");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
