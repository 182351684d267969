// Wake sequencer of livewake_ldo, clocked by the power manager and cleared by EN.
module ldo_seq (
    input  logic EN,
    input  logic CLK,
    input  logic CHOP,
    output logic EN_BIAS,
    output logic EN_BG,
    output logic EN_EA,
    output logic SS_N,
    output logic PD,
    output logic READY,
    output logic ON_LATE,
    output logic CH1,
    output logic CH2
);

  // CLOCK GATE
  // EN is latched while CLK is low, so the flops see no clock at all while EN is low.
  logic gated_clock;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (CLK),
      .GATE(EN),
      .GCLK(gated_clock)
  );

  // ENABLE SYNCHRONISER
  logic enable_meta;
  logic enable_sync;

  always_ff @(posedge gated_clock or negedge EN) begin
    if (!EN) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end
  end

  // NEXT STATE
  // The flops below keep their cleared values until enable_sync rises, which makes the
  // asynchronous release of the clear harmless. Unused encodings recover because READY
  // forces EN_EA and the counter passes 15 within 32 edges.
  logic [4:0] count;  // BG then RAMP, wraps from 31 to 0
  logic       count_end;
  logic       ramp_next;
  logic       ready_next;

  assign count_end  = (count == 5'd15);
  assign ramp_next  = EN_EA | READY | (EN_BG & count_end);
  assign ready_next = READY | (EN_EA & count_end);

  // TIMER
  always_ff @(posedge gated_clock or negedge EN) begin
    if (!EN) count <= 5'd0;
    else if (EN_BG && !READY) count <= count + 5'd1;
  end

  // OUTPUT FLOPS
  // Each output has its own flop, and PD is the only flop that the clear sets.
  always_ff @(posedge gated_clock or negedge EN) begin
    if (!EN) begin
      EN_BIAS <= 1'b0;
      EN_BG   <= 1'b0;
      EN_EA   <= 1'b0;
      SS_N    <= 1'b0;
      READY   <= 1'b0;
    end else begin
      EN_BIAS <= enable_sync;
      EN_BG   <= enable_sync;
      EN_EA   <= ramp_next;
      SS_N    <= ramp_next;
      READY   <= ready_next;
    end
  end

  always_ff @(posedge gated_clock or negedge EN) begin
    if (!EN) PD <= 1'b1;
    else PD <= !ramp_next;
  end

  // CHOPPER MODE
  // CHOP passes while EN is low and is held from EN rising, so the mode never changes within
  // a burst. The kit latch is instantiated, as the clock gate is, so synthesis keeps it.
  logic chop_mode;

  sky130_fd_sc_hd__dlxtn_1 chop_latch (
      .D     (CHOP),
      .GATE_N(EN),
      .Q     (chop_mode)
  );

  // CHOPPER DIVIDER
  // CLK/8 from the start of RAMP until EN falls, so RAMP opens with a whole half period (four
  // CLK) of phase 1. The clear and a low chop_mode hold phase 1.
  logic       chop_run;
  logic [1:0] chop_count;  // CLK edges within the half period
  logic       chop_next;
  logic       phase1;
  logic       phase2;

  assign chop_run  = EN_EA & chop_mode;
  assign chop_next = chop_run & (phase2 ^ (chop_count == 2'd3));

  always_ff @(posedge gated_clock or negedge EN) begin
    if (!EN) chop_count <= 2'd0;
    else chop_count <= chop_run ? chop_count + 2'd1 : 2'd0;
  end

  // Each phase has its own flop, so both switch on the same edge. phase1 is set by the clear.
  always_ff @(posedge gated_clock or negedge EN) begin
    if (!EN) phase2 <= 1'b0;
    else phase2 <= chop_next;
  end

  always_ff @(posedge gated_clock or negedge EN) begin
    if (!EN) phase1 <= 1'b1;
    else phase1 <= !chop_next;
  end

  // SECOND FILTER HALF
  // The reference filter samples the chopper ripple on two successive edges, READY's and the
  // next one, so in chopped mode ON_LATE waits for the divider to wrap, four CLK after READY.
  // In continuous mode there is no ripple and it follows READY by one CLK.
  logic on_late_next;

  assign on_late_next = ON_LATE | (READY & (!chop_mode | (chop_count == 2'd3)));

  always_ff @(posedge gated_clock or negedge EN) begin
    if (!EN) ON_LATE <= 1'b0;
    else ON_LATE <= on_late_next;
  end

  // PHASE DRIVERS
  // Each phase gates about 16 switch devices and 30 fF of route in the analog block, so it
  // leaves through a kit buffer rather than from the flop itself.
  sky130_fd_sc_hd__buf_2 phase1_driver (
      .A(phase1),
      .X(CH1)
  );

  sky130_fd_sc_hd__buf_2 phase2_driver (
      .A(phase2),
      .X(CH2)
  );

endmodule
