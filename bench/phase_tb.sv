// md_phase testbench with the md_sine model

`timescale 1ns / 1fs

module phase_tb;

  localparam logic [15:0] PARK = 16'h00ff;
  localparam real HALF_NS = 15.625;
  localparam int STEPS = 32;
  localparam int CORRECTION_CLOCKS = 16;
  localparam int HOLD_CLOCKS = 40;
  localparam int MAX_CYCLES = 400000;
  localparam int MAX_MESSAGES = 20;
  localparam real FULL_SCALE_A = 710 * 0.282e-6;

  logic clk = 1'b0, rst_n = 1'b1, run = 1'b0;
  logic [15:0] ph;
  logic tick;
  real iout_a, vout_v;
  logic model_unknown;

  int failures = 0;
  int messages = 0;
  int cycles = 0;
  logic watching = 1'b0;
  logic [16:0] ever_unknown = '0;

  md_phase dut (.clk(clk), .rst_n(rst_n), .run(run), .ph(ph), .tick(tick));
  md_sine sine (.ph(ph), .iout_a(iout_a), .vout_v(vout_v), .unknown(model_unknown));

  always #(HALF_NS) clk = ~clk;

  // bench helpers
  function automatic int transitions(logic [15:0] state);
    int count = 0;
    for (int k = 0; k < 15; k++)
      count += (state[k] != state[k + 1]);
    return count;
  endfunction

  function automatic bit legal(logic [15:0] state);
    return !$isunknown(state) && transitions(state) <= 1;
  endfunction

  // Icarus miscounts $countones of an expression here, so the difference is stored first.
  function automatic int bits_changed(logic [15:0] first, logic [15:0] second);
    logic [15:0] difference;
    difference = first ^ second;
    return $countones(difference);
  endfunction

  task automatic fail(string what);
    failures++;
    if (messages < MAX_MESSAGES)
      $display("phase_tb: FAIL at %0.3f ns: %s", $realtime, what);
    else if (messages == MAX_MESSAGES)
      $display("phase_tb: further failures are counted but not printed");
    messages++;
  endtask

  task automatic sample_outputs;
    logic [16:0] outputs;
    outputs = {tick, ph};
    if (watching)
      for (int k = 0; k < 17; k++)
        if ($isunknown(outputs[k]))
          ever_unknown[k] = 1'b1;
  endtask

  // Outputs are read at the falling edge, half a period after each step.
  always @(negedge clk) begin
    sample_outputs();
    cycles++;
    if (cycles > MAX_CYCLES) begin
      fail($sformatf("still running after %0d clocks", MAX_CYCLES));
      finish();
    end
  end

  task automatic finish;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish;
  endtask

  // one clock, inputs changed and outputs read at the falling edge
  task automatic clock;
    @(negedge clk);
  endtask

  task automatic check_parity(string where);
    if (tick !== ^ph)
      fail($sformatf("%s: tick %b is not the parity of ph %h", where, tick, ph));
  endtask

  // reset
  task automatic reset_test;
    $display("phase_tb: asynchronous reset");
    #2 rst_n = 1'b0;
    #1;
    watching = 1'b1;
    sample_outputs();
    if (ph !== PARK)
      fail($sformatf("reset without a clock gives ph %h, not %h", ph, PARK));
    check_parity("reset");
    repeat (3) clock();
    rst_n = 1'b1;
    for (int n = 0; n < 10; n++) begin
      clock();
      if (ph !== PARK)
        fail($sformatf("ph %h left park with run low after reset", ph));
    end
  endtask

  // the 32 legal states from park, with the model's staircase
  task automatic sequence_test;
    logic [15:0] state [STEPS];
    real level [STEPS];
    real smallest;
    logic [15:0] previous;
    logic tick_previous;

    $display("phase_tb: legal sequence from park");
    if (ph !== PARK || iout_a != 0.0)
      fail($sformatf("parked at ph %h with %g A, not %h with 0 A", ph, iout_a, PARK));
    state[0] = ph;
    level[0] = iout_a;
    run = 1'b1;
    for (int step = 1; step <= STEPS; step++) begin
      previous = (step == 1) ? PARK : state[step - 1];
      tick_previous = ^previous;
      clock();
      if (step == 1 && ph === PARK)
        fail("the first clock after run rose left ph at park");
      if (!legal(ph))
        fail($sformatf("step %0d reached the illegal state %h", step, ph));
      if (bits_changed(previous, ph) != 1)
        fail($sformatf("step %0d changed %0d bits, from %h to %h", step, bits_changed(previous, ph), previous, ph));
      check_parity($sformatf("step %0d", step));
      if (tick === tick_previous)
        fail($sformatf("tick did not change at step %0d", step));
      if (step < STEPS) begin
        state[step] = ph;
        level[step] = iout_a;
        for (int other = 0; other < step; other++)
          if (state[other] === ph)
            fail($sformatf("state %h came twice in one period", ph));
      end else if (ph !== PARK)
        fail($sformatf("after 32 steps ph is %h, not %h", ph, PARK));
    end

    // The staircase starts at its zero crossing, and its levels follow the sine.
    smallest = FULL_SCALE_A;
    for (int step = 1; step < STEPS; step++)
      if (level[step] != 0.0 && (level[step] < 0.0 ? -level[step] : level[step]) < smallest)
        smallest = level[step] < 0.0 ? -level[step] : level[step];
    if ((level[1] < 0.0 ? -level[1] : level[1]) != smallest)
      fail($sformatf("the first step gives %g A, not the smallest level %g A", level[1], smallest));
    for (int step = 0; step < STEPS; step++) begin
      real expected;
      expected = FULL_SCALE_A * $sin(2.0 * 3.14159265358979 * step / STEPS);
      if (level[step] - expected > 0.01 * FULL_SCALE_A || expected - level[step] > 0.01 * FULL_SCALE_A)
        fail($sformatf("step %0d gives %g A, not %g A", step, level[step], expected));
    end
  endtask

  // run falls at every phase, then rises again at park
  task automatic park_test;
    int clocks;
    logic last_tick;

    $display("phase_tb: park after run falls, at each of the 32 phases, and restart");
    for (int offset = 0; offset < STEPS; offset++) begin
      repeat (offset) clock();
      run = 1'b0;
      clocks = 0;
      while (ph !== PARK && clocks < STEPS) begin
        clock();
        clocks++;
      end
      if (ph !== PARK)
        fail($sformatf("run fell %0d steps after park and ph is %h a period later", offset, ph));
      last_tick = tick;
      for (int n = 0; n < HOLD_CLOCKS; n++) begin
        clock();
        if (ph !== PARK || tick !== last_tick)
          fail($sformatf("parked counter moved to %h with run low", ph));
      end
      if (iout_a != 0.0)
        fail($sformatf("parked output is %g A", iout_a));

      // restart: the first clock leaves park
      run = 1'b1;
      clock();
      if (ph !== 16'h01ff)
        fail($sformatf("first step after run rose gives %h, not 01ff", ph));
      repeat (STEPS - 1) clock();
      if (ph !== PARK)
        fail($sformatf("a period after restart ph is %h, not %h", ph, PARK));
    end
  endtask

  // every illegal state deposited into the counter
  task automatic illegal_test;
    int clocks, tested = 0, worst = 0;
    logic [15:0] previous;

    $display("phase_tb: every illegal state, corrected within %0d clocks", CORRECTION_CLOCKS);
    for (int value = 0; value < 65536; value++) begin
      if (legal(value[15:0]))
        continue;
      tested++;
      run = value[0] ^ value[15];
      dut.ph = value[15:0];
      clocks = 0;
      while (!legal(ph) && clocks < CORRECTION_CLOCKS) begin
        clock();
        clocks++;
      end
      if (!legal(ph))
        fail($sformatf("illegal state %h still illegal (%h) after %0d clocks", value[15:0], ph, CORRECTION_CLOCKS));
      if (clocks > worst)
        worst = clocks;

      // it goes on legally
      run = 1'b1;
      previous = ph;
      clock();
      if (!legal(ph) || bits_changed(previous, ph) != 1)
        fail($sformatf("after correcting %h the counter stepped from %h to %h", value[15:0], previous, ph));
    end
    $display("phase_tb: %0d illegal states, the slowest corrected in %0d clocks", tested, worst);
    if (tested != 65536 - STEPS)
      fail($sformatf("%0d illegal states tested, not %0d", tested, 65536 - STEPS));
  endtask

  // reset in the middle of a period, between clock edges
  task automatic reset_mid_period_test;
    $display("phase_tb: reset between clock edges");
    run = 1'b1;
    repeat (12) clock();
    #3 rst_n = 1'b0;
    #1;
    if (ph !== PARK)
      fail($sformatf("reset between edges gives ph %h", ph));
    check_parity("reset between edges");
    repeat (2) clock();
    rst_n = 1'b1;
    clock();
    if (ph !== 16'h01ff)
      fail($sformatf("first step after reset with run high gives %h, not 01ff", ph));
  endtask

  initial begin
    reset_test();
    sequence_test();
    park_test();
    illegal_test();
    reset_mid_period_test();
    $display("phase_tb: %0d clocks", cycles);
    finish();
  end

endmodule
