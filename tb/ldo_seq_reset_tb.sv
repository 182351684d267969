`timescale 1ns / 1ps

module ldo_seq_reset_tb;

  localparam real PERIOD = 250.0;
  localparam int WAKE_EDGES = 50;
  localparam int WIDTH = 9;

  logic EN;
  logic CLK;
  wire  [1:0] CHOP = 2'b10;
  wire  [WIDTH-1:0] outputs[2];  // CHOP low, CHOP high

  logic [WIDTH-1:0] unknown_off[2];  // outputs seen unknown with EN low
  logic [WIDTH-1:0] unknown_on[2];  // outputs seen unknown after EN rose
  logic clock_running = 1'b0;
  int   unknown_count = 0;

  // One sequencer for each CHOP level, on the same EN and CLK
  for (genvar mode = 0; mode < 2; mode++) begin : g_mode
    wire EN_BIAS, EN_BG, EN_EA, SS_N, PD, READY, ON_LATE, CH1, CH2;

    assign outputs[mode] = {EN_BIAS, EN_BG, EN_EA, SS_N, PD, READY, ON_LATE, CH1, CH2};

    ldo_seq dut (.*, .CHOP(CHOP[mode]));
  end

  always begin
    wait (clock_running);
    CLK = 1'b0;
    #(PERIOD / 2.0);
    CLK = 1'b1;
    #(PERIOD / 2.0);
  end

  function automatic logic [WIDTH-1:0] unknown_bits(input logic [WIDTH-1:0] value);
    for (int index = 0; index < WIDTH; index++) unknown_bits[index] = $isunknown(value[index]);
  endfunction

  task automatic sample(input logic enabled);
    for (int mode = 0; mode < 2; mode++) begin
      if (enabled) unknown_on[mode] |= unknown_bits(outputs[mode]);
      else unknown_off[mode] |= unknown_bits(outputs[mode]);
    end
  endtask

  initial begin
    foreach (unknown_off[mode]) begin
      unknown_off[mode] = '0;
      unknown_on[mode] = '0;
    end

    // Flops, latches and clock gate start unknown and the clock runs with EN unknown
    #100;
    clock_running = 1'b1;
    repeat (5) @(negedge CLK);

    // EN low
    #(PERIOD / 8.0);
    EN = 1'b0;
    #5.0;
    sample(1'b0);
    repeat (4) begin
      @(negedge CLK);
      sample(1'b0);
    end

    // EN high, then the whole wake and some chopper periods
    @(posedge CLK);
    #(PERIOD / 3.0);
    EN = 1'b1;
    repeat (WAKE_EDGES + 8) begin
      @(negedge CLK);
      sample(1'b1);
    end

    for (int mode = 0; mode < 2; mode++) begin
      if (unknown_off[mode] != 0) $display("CHOP %0d, unknown with EN low: %b", mode, unknown_off[mode]);
      if (unknown_on[mode] != 0) $display("CHOP %0d, unknown after EN rose: %b", mode, unknown_on[mode]);
      unknown_count += $countones(unknown_off[mode]) + $countones(unknown_on[mode]);
    end
    $display("unknown_outputs = %0d", unknown_count);
    $finish;
  end

  initial begin
    #1e6;
    $fatal(1, "reset testbench did not finish");
  end

endmodule
