`timescale 1ns / 1ps

module ldo_seq_tb;

  // OUTPUT CODES {EN_BIAS, EN_BG, EN_EA, SS_N, PD, READY, ON_LATE}
  localparam logic [6:0] OFF  = 7'b0000100;
  localparam logic [6:0] BG   = 7'b1100100;
  localparam logic [6:0] RAMP = 7'b1111000;
  localparam logic [6:0] ON   = 7'b1111010;
  localparam logic [6:0] LATE = 7'b1111011;

  localparam int SYNC_EDGES = 2;
  localparam int BG_EDGES = 16;
  localparam int RAMP_EDGES = 32;
  localparam int WAKE_EDGES = SYNC_EDGES + BG_EDGES + RAMP_EDGES;

  // CHOPPER PHASES {CH1, CH2}
  localparam logic [1:0] PHASE1 = 2'b10;
  localparam logic [1:0] PHASE2 = 2'b01;
  localparam int CHOP_START = SYNC_EDGES + BG_EDGES;  // last edge before RAMP
  localparam int CHOP_HALF_EDGES = 4;  // CLK/8

  // The gate-level flops switch one unit delay after the clock edge.
  localparam real SETTLE_NS = 2.0;

  localparam real PERIOD_NOMINAL = 250.0;  // 4 MHz
  localparam real PERIOD_SLOW = 1000.0 / 3.6;
  localparam real PERIOD_FAST = 1000.0 / 4.4;

  logic EN = 1'b1;
  logic CLK = 1'b0;
  logic CHOP = 1'b1;
  wire  EN_BIAS, EN_BG, EN_EA, SS_N, PD, READY, ON_LATE, CH1, CH2;
  wire  [6:0] outputs = {EN_BIAS, EN_BG, EN_EA, SS_N, PD, READY, ON_LATE};
  wire  [1:0] phases = {CH1, CH2};

  real  period = PERIOD_NOMINAL;
  int   failures = 0;
  int   checks = 0;
  logic forcing = 1'b0;  // state forced by the testbench
  logic started = 1'b0;
  logic clock_stopped = 1'b0;
  logic burst_chopped = 1'b1;  // CHOP when EN last rose

  int   drop_points[7] = '{1, 3, 10, 30, 31, 60, 61};
  int   glitch_points[4] = '{8, 20, 45, 55};
  real  glitch_widths[4] = '{5.0, 1.0, 20.0, 3.0};
  int   flip_points[4] = '{10, 20, 30, 55};
  int   stop_points[2] = '{53, 56};

  ldo_seq dut (.*);

  // CLOCK
  always #(period / 2.0) if (!clock_stopped) CLK = !CLK;

  // EDGE AND TOGGLE MONITORS
  realtime last_rise = -1.0;
  realtime last_enable_rise = -1.0;
  int      toggles[7];
  int      phase_toggles[2];
  int      gated_toggles = 0;

  always @(posedge CLK) last_rise = $realtime;
  always @(posedge EN) last_enable_rise = $realtime;

  for (genvar bit_index = 0; bit_index < 7; bit_index++) begin : g_toggle
    always @(outputs[bit_index]) toggles[bit_index]++;
  end

  always @(CH1) phase_toggles[1]++;
  always @(CH2) phase_toggles[0]++;

  always @(dut.gated_clock) gated_toggles++;

  // Outputs may move only on a rising CLK edge while EN is high. The unit delay of the
  // gate-level models is allowed for, also after a short low glitch on EN.
  always @(outputs or phases) begin
    if (EN === 1'b1 && !forcing && $realtime - last_rise > SETTLE_NS
        && $realtime - last_enable_rise > SETTLE_NS) begin
      check(1'b0, $sformatf("outputs %b, phases %b moved between clock edges", outputs, phases));
    end
  end

  // Since the phases cannot move between edges, checking them as each settling window
  // closes covers every other instant.
  always @(posedge CLK or EN) begin
    fork
      begin
        #(SETTLE_NS);
        if (started && !forcing) begin
          check(phases === PHASE1 || phases === PHASE2,
                $sformatf("phases %b are not complementary", phases));
        end
      end
    join_none
  end

  // HELPERS
  // ON_LATE rises on the chopper edge after READY's, or one CLK after READY when unchopped.
  function automatic logic [6:0] expected_code(int edge_index);
    if (edge_index <= SYNC_EDGES) return OFF;
    if (edge_index <= SYNC_EDGES + BG_EDGES) return BG;
    if (edge_index <= WAKE_EDGES) return RAMP;
    if (edge_index <= WAKE_EDGES + (burst_chopped ? CHOP_HALF_EDGES : 1)) return ON;
    return LATE;
  endfunction

  function automatic logic [1:0] expected_phases(int edge_index);
    if (!burst_chopped || edge_index <= CHOP_START) return PHASE1;
    return ((edge_index - CHOP_START - 1) / CHOP_HALF_EDGES) % 2 ? PHASE2 : PHASE1;
  endfunction

  function automatic int expected_phase_toggles(int first_edge, int last_edge);
    expected_phase_toggles = 0;
    for (int edge_index = first_edge; edge_index <= last_edge; edge_index++) begin
      if (expected_phases(edge_index) !== expected_phases(edge_index - 1)) expected_phase_toggles++;
    end
  endfunction

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  task automatic clear_toggles();
    foreach (toggles[index]) toggles[index] = 0;
    foreach (phase_toggles[index]) phase_toggles[index] = 0;
  endtask

  // EN rises at a fraction of the period after a rising CLK edge.
  task automatic raise_enable(input real phase);
    if (EN !== 1'b0) begin
      EN = 1'b0;
      repeat (3) @(negedge CLK);
    end
    @(posedge CLK);
    #(phase * period);
    clear_toggles();
    burst_chopped = CHOP;
    EN = 1'b1;
  endtask

  // Samples the outputs after every rising edge and compares them with the table.
  task automatic follow_edges(input int first_edge, input int last_edge, input string label);
    for (int edge_index = first_edge; edge_index <= last_edge; edge_index++) begin
      @(posedge CLK);
      @(negedge CLK);
      check(outputs === expected_code(edge_index),
            $sformatf("%s: edge %0d gives %b, expected %b", label, edge_index, outputs,
                      expected_code(edge_index)));
      check(phases === expected_phases(edge_index),
            $sformatf("%s: edge %0d gives phases %b, expected %b", label, edge_index, phases,
                      expected_phases(edge_index)));
    end
  endtask

  task automatic follow_wake(input int edge_count, input string label);
    follow_edges(1, edge_count, label);
  endtask

  task automatic check_toggles(input string label);
    foreach (toggles[index]) begin
      check(toggles[index] == 1,
            $sformatf("%s: output bit %0d toggled %0d times", label, index, toggles[index]));
    end
  endtask

  // Every toggle of a phase must be one that the table asks for, so a glitch inside the
  // settling window is counted too.
  task automatic check_phase_toggles(input int first_edge, input int last_edge,
                                     input string label);
    int expected;
    expected = expected_phase_toggles(first_edge, last_edge);
    foreach (phase_toggles[index]) begin
      check(phase_toggles[index] == expected,
            $sformatf("%s: phase bit %0d toggled %0d times, expected %0d", label, index,
                      phase_toggles[index], expected));
    end
  endtask

  // EN falls at a fraction of the period after a rising edge, and the outputs must be
  // OFF before the next edge. The clock gate must then stop the flops' clock.
  task automatic drop_enable(input real phase, input string label);
    @(posedge CLK);
    #(phase * period);
    EN = 1'b0;
    #(SETTLE_NS);
    check(outputs === OFF, $sformatf("%s: EN low gives %b", label, outputs));
    check(phases === PHASE1, $sformatf("%s: EN low gives phases %b", label, phases));
`ifndef GATE_LEVEL
    check({dut.enable_meta, dut.enable_sync, dut.count, dut.chop_count} === '0,
          $sformatf("%s: EN low leaves inner flops set", label));
`endif
    @(negedge CLK);
    #1.0;
    gated_toggles = 0;
    clear_toggles();

    // CHOP moves through the open mode latch and must reach no output
    for (int index = 0; index < 8; index++) begin
      @(negedge CLK);
      if (index == 2 || index == 5) begin
        #(0.3 * period);
        CHOP = !CHOP;
      end
      check(outputs === OFF, $sformatf("%s: held low gives %b", label, outputs));
      check(phases === PHASE1, $sformatf("%s: held low gives phases %b", label, phases));
    end
    check(gated_toggles == 0,
          $sformatf("%s: gated clock toggled %0d times with EN low", label, gated_toggles));
    check(phase_toggles[0] == 0 && phase_toggles[1] == 0,
          $sformatf("%s: phases toggled with EN low", label));
  endtask

  task automatic full_wake(input real new_period, input real phase, input logic chop,
                           input string label);
    EN = 1'b0;
    CHOP = chop;
    period = new_period;
    repeat (4) @(negedge CLK);
    check(outputs === OFF, $sformatf("%s: idle gives %b", label, outputs));
    check(phases === PHASE1, $sformatf("%s: idle gives phases %b", label, phases));
    raise_enable(phase);
    follow_wake(WAKE_EDGES + 16, label);
    check_toggles(label);
    check_phase_toggles(1, WAKE_EDGES + 16, label);
  endtask

  // SEQUENCE
  initial begin
    string label;

    $timeformat(-9, 1, " ns", 12);
    #10;
    EN = 1'b0;
    #1000;
    started = 1'b1;

    // Wake at 4 MHz with EN rising in either clock phase
    full_wake(PERIOD_NOMINAL, 0.3, 1'b1, "wake 4 MHz, EN in high phase");
    full_wake(PERIOD_NOMINAL, 0.7, 1'b1, "wake 4 MHz, EN in low phase");

    // Clock at the ends of its range
    full_wake(PERIOD_SLOW, 0.4, 1'b1, "wake 3.6 MHz");
    full_wake(PERIOD_FAST, 0.6, 1'b1, "wake 4.4 MHz");
    full_wake(PERIOD_SLOW, 0.9, 1'b1, "wake 3.6 MHz, late EN");
    full_wake(PERIOD_FAST, 0.1, 1'b1, "wake 4.4 MHz, early EN");

    // Continuous mode
    full_wake(PERIOD_NOMINAL, 0.3, 1'b0, "continuous wake 4 MHz");
    full_wake(PERIOD_SLOW, 0.6, 1'b0, "continuous wake 3.6 MHz");
    full_wake(PERIOD_FAST, 0.8, 1'b0, "continuous wake 4.4 MHz");
    period = PERIOD_NOMINAL;
    CHOP = 1'b1;

    // EN falling in every state, in both clock phases
    foreach (drop_points[index]) begin
      for (int phase_index = 0; phase_index < 2; phase_index++) begin
        label = $sformatf("EN drop after edge %0d, phase %0d",
                                           drop_points[index], phase_index);
        raise_enable(0.45);
        follow_wake(drop_points[index], label);
        drop_enable(phase_index ? 0.75 : 0.25, label);
      end
    end

    // EN high pulses too short to pass the synchroniser
    raise_enable(0.55);
    #(0.6 * period);
    EN = 1'b0;
    repeat (6) begin
      @(negedge CLK);
      check(outputs === OFF, $sformatf("short high pulse gives %b", outputs));
      check(phases === PHASE1, $sformatf("short high pulse gives phases %b", phases));
    end
    raise_enable(0.6);
    #(1.2 * period);
    EN = 1'b0;
    repeat (6) begin
      @(negedge CLK);
      check(outputs === OFF, $sformatf("one-edge high pulse gives %b", outputs));
      check(phases === PHASE1, $sformatf("one-edge high pulse gives phases %b", phases));
    end

    // EN low glitches in BG, RAMP and ON restart the whole sequence
    foreach (glitch_points[index]) begin
      label = $sformatf("EN low glitch after edge %0d", glitch_points[index]);
      raise_enable(0.45);
      follow_wake(glitch_points[index], label);
      @(posedge CLK);
      #(0.3 * period);
      EN = 1'b0;
      #(glitch_widths[index]);
      clear_toggles();
      EN = 1'b1;
      if (glitch_widths[index] < 5.0) #(5.0 - glitch_widths[index]);
      check(outputs === OFF, $sformatf("%s: glitch gives %b", label, outputs));
      check(phases === PHASE1, $sformatf("%s: glitch gives phases %b", label, phases));
      follow_wake(WAKE_EDGES + 4, {label, ", restart"});
      EN = 1'b0;
      repeat (4) @(negedge CLK);
    end

    // CHOP changed within a burst, both ways, is ignored, and the next burst takes it
    foreach (flip_points[index]) begin
      for (int mode = 0; mode < 2; mode++) begin
        label = $sformatf("CHOP from %0d to %0d after edge %0d", mode, !mode, flip_points[index]);
        EN = 1'b0;
        CHOP = mode[0];
        repeat (2) @(negedge CLK);
        raise_enable(0.45);
        follow_wake(flip_points[index], label);
        #(0.2 * period);
        CHOP = !mode[0];
        follow_edges(flip_points[index] + 1, WAKE_EDGES + 16, label);
        check_phase_toggles(1, WAKE_EDGES + 16, label);
        drop_enable(0.5, label);
        raise_enable(0.45);
        follow_wake(WAKE_EDGES + 16, {label, ", next burst"});
        check_phase_toggles(1, WAKE_EDGES + 16, {label, ", next burst"});
      end
    end

    // Clock stopped after READY, low and then high, for 20 us
    CHOP = 1'b1;
    foreach (stop_points[index]) begin
      int resume_edge;
      label = $sformatf("clock stopped %s after edge %0d", index ? "high" : "low",
                        stop_points[index]);
      raise_enable(0.45);
      follow_wake(stop_points[index], label);
      clear_toggles();
      resume_edge = stop_points[index] + 1;
      if (index) begin
        @(posedge CLK);
        #1.0;
        resume_edge++;
      end
      clock_stopped = 1'b1;
      #(SETTLE_NS);
      repeat (20) begin
        check(phases === expected_phases(resume_edge - 1),
              $sformatf("%s: stopped with phases %b, expected %b", label, phases,
                        expected_phases(resume_edge - 1)));
        #1000.0;
      end
      clock_stopped = 1'b0;
      follow_edges(resume_edge, resume_edge + 24, {label, ", restart"});
      check_phase_toggles(stop_points[index] + 1, resume_edge + 24, {label, ", restart"});
      EN = 1'b0;
      repeat (4) @(negedge CLK);
    end

`ifndef GATE_LEVEL
    recover_from_every_state();
`endif

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

`ifndef GATE_LEVEL
  // The wake flops are set to each of their 2^13 codes with EN high, and ON with ON_LATE must
  // follow and hold, in each mode. The four chopper flops and ON_LATE do not feed the wake
  // flops, so their codes are folded from the same bits and each goes through all its values. The longest legal path is a
  // BG count of 16, which needs 64 edges.
  localparam int RECOVERY_EDGES = 72;

  logic [17:0] forced_state;

  task recover_from_every_state();
    for (int mode = 1; mode >= 0; mode--) recover_in_mode(mode[0]);
  endtask

  task recover_in_mode(input logic chop);
    int stuck;
    stuck = 0;
    EN = 1'b0;
    CHOP = chop;
    repeat (2) @(negedge CLK);
    EN = 1'b1;
    for (int code = 0; code < (1 << 13); code++) begin
      logic       held;
      logic [1:0] seen[2*CHOP_HALF_EDGES + 1];
      forced_state = {code[4] ^ code[7], code[3:0] ^ code[12:9], code[12:0]};
      @(negedge CLK);
      forcing = 1'b1;
      dut.enable_meta = forced_state[0];
      dut.enable_sync = forced_state[1];
      dut.EN_BIAS = forced_state[2];
      dut.EN_BG = forced_state[3];
      dut.EN_EA = forced_state[4];
      dut.SS_N = forced_state[5];
      dut.PD = forced_state[6];
      dut.READY = forced_state[7];
      dut.count = forced_state[12:8];
      dut.chop_count = forced_state[14:13];
      dut.phase1 = forced_state[15];
      dut.phase2 = forced_state[16];
      dut.ON_LATE = forced_state[17];
      #1.0;
      forcing = 1'b0;
      repeat (RECOVERY_EDGES) @(negedge CLK);
      held = 1'b1;
      foreach (seen[index]) begin
        @(negedge CLK);
        held &= (outputs === LATE);
        seen[index] = phases;
        held &= (chop ? (phases === PHASE1 || phases === PHASE2) : (phases === PHASE1));
      end
      for (int index = 0; index + CHOP_HALF_EDGES < $size(seen); index++) begin
        if (chop) held &= (seen[index + CHOP_HALF_EDGES] === ~seen[index]);
      end
      checks++;
      if (!held) begin
        stuck++;
        if (stuck <= 10) $display("FAIL: CHOP %b, state %018b does not reach ON", chop, forced_state);
      end
    end
    failures += stuck;
    EN = 1'b0;
  endtask
`endif

  // WATCHDOG
  initial begin
    #1e9;
    $fatal(1, "testbench did not finish");
  end

endmodule
