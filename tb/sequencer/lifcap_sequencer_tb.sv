`timescale 1ns / 10ps

module lifcap_sequencer_tb;

  localparam real PERIOD = 10.0;
  localparam int PGOOD_EDGE = 67;
  // settling time allowed to the netlist's cell delays after an input change
  localparam real SETTLE = 0.5;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic rst_n;
  wire clk_sw, pre_en, run, pgood;

  int failures = 0;
  int checks = 0;

  lifcap_sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0.2f ns: %s", $realtime, message);
  endtask

  function automatic bit near(input real value, input real target);
    return value - target < SETTLE && target - value < SETTLE;
  endfunction

  task automatic expect_true(input bit condition, input string message);
    checks++;
    if (!condition) fail(message);
  endtask

  // monitors

  // every half of clk_sw must last at least the high time of clk
  realtime last_change = 0.0;
  realtime shortest_high = 1.0e9;
  bit monitor_on = 1'b1;
  logic last_level = 1'bx;

  always @(clk_sw) begin
    if (monitor_on && last_level !== 1'bx) begin
      if ($realtime - last_change < PERIOD / 2 - SETTLE)
        fail($sformatf("clk_sw half of %0.2f ns", $realtime - last_change));
      if (clk_sw == 1'b0 && $realtime - last_change < shortest_high)
        shortest_high = $realtime - last_change;
    end
    last_change = $realtime;
    last_level = clk_sw;
  end

  always @(clk_sw or pre_en or run or pgood)
    if ($realtime > 0.0 && ((^{clk_sw, pre_en, run, pgood}) === 1'bx))
      fail("unknown output");

  // the floor must be strong whenever en or rst_n is low
  always @(en or rst_n or pre_en or pgood) begin
    #(SETTLE);
    if ((!en || !rst_n) && !pre_en) fail("pre_en low while en or rst_n is low");
    if (monitor_on && pgood && !run) fail("pgood without run");
  end

  int state_edges = 0;
  int root_edges = 0;
  int clk_edges = 0;
  always @(posedge dut.gclk_state) state_edges++;
  always @(posedge dut.gclk_root) root_edges++;
  always @(posedge clk) clk_edges++;

  realtime rises[$];
  always @(posedge clk_sw) rises.push_back($realtime);

  // helpers

  task automatic settle_low();
    en = 1'b0;
    repeat (60) @(posedge clk);
  endtask

  task automatic check_idle(input string where);
    int edges_then;
    expect_true(clk_sw == 1'b0, {where, ": clk_sw high in power-down"});
    expect_true(run == 1'b0, {where, ": run high in power-down"});
    expect_true(pgood == 1'b0, {where, ": pgood high in power-down"});
    expect_true(pre_en == 1'b1, {where, ": pre_en low in power-down"});
    edges_then = root_edges;
    repeat (20) @(posedge clk);
    expect_true(root_edges == edges_then, {where, ": clock still running in power-down"});
  endtask

  // one period at 6.25 MHz, two at 12.5, four at 25, then 50 MHz
  function automatic real expected_period(input int index);
    if (index < 1) return 16 * PERIOD;
    if (index < 3) return 8 * PERIOD;
    if (index < 7) return 4 * PERIOD;
    return 2 * PERIOD;
  endfunction

  // wake from power-down and check the rate steps, power good and the gates
  task automatic wake(input real offset, input string where);
    int start_edge, pgood_edge, edges_then;
    #(offset);
    rises.delete();
    start_edge = clk_edges;
    en = 1'b1;
    expect_true(pre_en == 1'b1, {where, ": pre_en low at en"});
    wait (pgood === 1'b1);
    pgood_edge = clk_edges - start_edge;
    expect_true(pgood_edge == PGOOD_EDGE,
                $sformatf("%s: pgood at clk edge %0d, expected %0d", where, pgood_edge, PGOOD_EDGE));
    #(SETTLE);
    expect_true(pre_en == 1'b0, {where, ": pre_en still high at power good"});
    repeat (40) @(posedge clk);
    expect_true(rises.size() > 23, {where, ": too few clk_sw periods"});
    for (int i = 0; i < 23 && i + 1 < rises.size(); i++)
      expect_true(near(rises[i + 1] - rises[i], expected_period(i)),
                  $sformatf("%s: clk_sw period %0d is %0.1f ns, expected %0.1f",
                            where, i, rises[i + 1] - rises[i], expected_period(i)));
    edges_then = state_edges;
    repeat (30) @(posedge clk);
    expect_true(state_edges == edges_then, {where, ": state clock running after power good"});
  endtask

  // en low for width ns, starting offset ns after a rising clk edge
  task automatic en_pulse_low(input real offset, input real width);
    @(posedge clk);
    #(offset);
    en = 1'b0;
    if (width > SETTLE) begin
      #(SETTLE);
      expect_true(pre_en == 1'b1, "pre_en not raised at once by en falling");
      #(width - SETTLE);
    end else begin
      #(width);
    end
    en = 1'b1;
  endtask

  task automatic en_pulse_high(input real offset, input real width);
    @(posedge clk);
    #(offset);
    en = 1'b1;
    #(width);
    en = 1'b0;
  endtask

  task automatic check_steady(input string where);
    realtime first;
    int count;
    rises.delete();
    repeat (30) @(posedge clk);
    expect_true(pgood == 1'b1 && run == 1'b1, {where, ": power good lost"});
    for (int i = 1; i < rises.size(); i++)
      expect_true(near(rises[i] - rises[i - 1], 2 * PERIOD),
                  $sformatf("%s: clk_sw period %0.1f ns in steady state", where, rises[i] - rises[i - 1]));
    expect_true(rises.size() >= 14, {where, ": clk_sw stopped"});
  endtask

  // shut down from en falling at a given offset after a rising clk edge
  task automatic shut_down(input real offset, input string where);
    @(posedge clk);
    #(offset);
    en = 1'b0;
    #(SETTLE);
    expect_true(pre_en == 1'b1, {where, ": pre_en not raised at once"});
    repeat (8) @(posedge clk);
    #1;
    expect_true(clk_sw == 1'b0 && run == 1'b0 && pgood == 1'b0, {where, ": not stopped 8 cycles after en"});
    repeat (4) @(posedge clk);
    check_idle(where);
  endtask

  // rst_n falling at a given time after the rise of clk_sw
  task automatic reset_in_high_half(input int rate_rises, input real offset, input string where);
    rises.delete();
    while (rises.size() < rate_rises) #0.1;
    #(offset);
    rst_n = 1'b0;
    #(SETTLE);
    expect_true(pre_en == 1'b1 && run == 1'b0 && pgood == 1'b0, {where, ": reset not applied at once"});
    #(PERIOD);
    expect_true(clk_sw == 1'b0, {where, ": clk_sw still high a clk period after reset"});
    repeat (20) @(posedge clk);
    expect_true(clk_sw == 1'b0 && run == 1'b0, {where, ": switching in reset"});
    en = 1'b0;
    #3 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    check_idle(where);
  endtask

  // power-up without rst_n: every flop and gate latch starts at random
  bit [5:0] count_value;
  bit [2:0] sample_value;
  bit [4:0] flags;

  task automatic random_power_up(input bit en_level, input string where);
    count_value = $urandom;
    sample_value = $urandom;
    flags = $urandom;
    en = en_level;
    monitor_on = 1'b0;
    @(negedge clk);
    force dut.count = count_value;
    force dut.en_sample = sample_value;
    force dut.run = flags[0];
    force dut.settled = flags[1];
    force dut.clk_sw = flags[2];
    force dut.root_gate.enable = flags[3];
    force dut.state_gate.enable = flags[4];
    #0.01;
    release dut.count;
    release dut.en_sample;
    release dut.run;
    release dut.settled;
    release dut.clk_sw;
    release dut.root_gate.enable;
    release dut.state_gate.enable;
    @(posedge clk);
    #1;
    last_change = $realtime - PERIOD;
    monitor_on = 1'b1;
    repeat (40) @(posedge clk);
    if (!en_level) begin
      check_idle(where);
    end else begin
      repeat (100) @(posedge clk);
      expect_true(pgood == 1'b1 && pre_en == 1'b0, {where, ": no power good with en high"});
      check_steady(where);
      settle_low();
      check_idle({where, ", then en low"});
    end
  endtask

  initial begin
    // reset test
    rst_n = 1'b0;
    #1;
    expect_true(!((^{clk_sw, pre_en, run, pgood}) === 1'bx), "unknown output in reset");
    expect_true(clk_sw == 1'b0 && run == 1'b0 && pgood == 1'b0 && pre_en == 1'b1, "reset state");
    en = 1'b1;
    repeat (10) @(posedge clk);
    expect_true(clk_sw == 1'b0 && run == 1'b0 && pgood == 1'b0 && pre_en == 1'b1, "en high in reset");
    en = 1'b0;
    repeat (3) @(posedge clk);
    #2 rst_n = 1'b1;
    repeat (10) @(posedge clk);
    check_idle("after reset");

    // wake-up and shut-down at every phase of clk
    for (int step = 0; step < 10; step++) begin
      wake(0.3 + step, $sformatf("wake %0d", step));
      shut_down(0.5 + step * 0.97, $sformatf("shut-down %0d", step));
    end

    // en low glitches shorter than one clk period while settled
    wake(2.0, "wake edges_then glitches");
    for (int width = 1; width < 10; width += 2)
      for (int step = 0; step < 10; step++) begin
        en_pulse_low(0.25 + step, width);
        check_steady($sformatf("en low for %0d ns at %0d ns", width, step));
      end

    // en low for two samples or more always shuts down
    en_pulse_low(1.0, 2 * PERIOD + 0.5);
    repeat (10) @(posedge clk);
    expect_true(pgood == 1'b0, "en low for two clk periods did not drop pgood");
    settle_low();
    check_idle("after en low for two periods");

    // en high glitches in power-down
    for (int width = 1; width < 10; width += 2)
      for (int step = 0; step < 10; step++) begin
        en_pulse_high(0.25 + step, width);
        repeat (6) @(posedge clk);
        check_idle($sformatf("en high for %0d ns at %0d ns", width, step));
      end

    // en falling inside each rate's high half
    for (int rate = 0; rate < 3; rate++)
      for (int step = 0; step < 4; step++) begin
        rises.delete();
        shortest_high = 1.0e9;
        en = 1'b1;
        while (rises.size() < 1 + rate * 2) #0.1;
        #(1.5 + step * 7.0);
        en = 1'b0;
        @(negedge clk_sw);
        expect_true(shortest_high >= PERIOD - SETTLE, "high half cut by en");
        shortest_high = 1.0e9;
        settle_low();
        check_idle($sformatf("en low in a high half, rate %0d", rate));
      end

    // rst_n falling inside a high half at every rate and phase
    for (int rate_rises = 1; rate_rises <= 9; rate_rises += 4)
      for (int step = 0; step < 10; step++) begin
        en = 1'b1;
        reset_in_high_half(rate_rises, 0.2 + step * 0.93, $sformatf("reset at rise %0d + %0d", rate_rises, step));
      end
    en = 1'b1;
    wait (pgood === 1'b1);
    repeat (5) @(posedge clk);
    for (int step = 0; step < 10; step++) begin
      reset_in_high_half(1, 0.2 + step * 0.93, $sformatf("reset at 50 MHz + %0d", step));
      en = 1'b1;
      wait (pgood === 1'b1);
      repeat (5) @(posedge clk);
    end
    settle_low();

    // power-up with rst_n high and every state at random
    for (int trial = 0; trial < 200; trial++)
      random_power_up(trial % 2, $sformatf("random power-up %0d", trial));

    $display("lifcap_sequencer_tb: %0d checks, %0d failures", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2_000_000;
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
