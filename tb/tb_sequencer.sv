// lubsr6 sequencer testbench
`timescale 1ns / 1ps

module tb_sequencer;

  localparam real HALF_PERIOD = 12.5;
  localparam real INPUT_DELAY = 3.0;
  localparam real RDONE_DELAY = 3.0;
  localparam real RDONE_RELEASE = 1.0;

  logic       CLK = 1'b0;
  logic       RESET_N = 1'b1;
  logic       SLEEP = 1'b0;
  logic       EN = 1'b0;
  logic       WE = 1'b0;
  logic [3:0] ADDR = 4'd0;
  logic       RDONE = 1'b0;
  logic [3:0] A;
  logic       WLEN_N, WMODE, WDEN, DLE, PRE_N, SAE, HDR_N, BLEED_EN, READY, REPLICA_OFF;

  lubsr6_sequencer dut (.*);

  int failures = 0;
  bit clock_running = 1'b0;
  bit replica_enabled = 1'b1;

  // Clock, stopped while asleep
  always begin
    wait (clock_running);
    #HALF_PERIOD CLK = 1'b1;
    #HALF_PERIOD CLK = 1'b0;
  end

  // Replica stand-in
  // RDONE rises a fixed time after the word line opens, in reads and writes
  // alike, and falls once precharge is back on.
  always @(negedge WLEN_N)
    if (replica_enabled)
      RDONE <= #RDONE_DELAY 1'b1;

  always @(negedge PRE_N)
    RDONE <= #RDONE_RELEASE 1'b0;

  // Record event order
  // Kit models have no gate delay, so edges at one instant are ordered by a
  // counter, which follows causality through the delta cycles.
  int unsigned event_count = 0;
  int unsigned wlen_rise_at, wden_fall_at, pre_fall_at, dle_rise_at, address_change_at;
  int unsigned rdone_rise_at, sae_rise_at;
  int wl_pulses = 0;

  always @(posedge WLEN_N) wlen_rise_at = ++event_count;
  always @(negedge WDEN) wden_fall_at = ++event_count;
  always @(negedge PRE_N) pre_fall_at = ++event_count;
  always @(posedge DLE) dle_rise_at = ++event_count;
  always @(A) address_change_at = ++event_count;
  always @(posedge RDONE) rdone_rise_at = ++event_count;
  always @(posedge SAE) sae_rise_at = ++event_count;
  always @(negedge WLEN_N) wl_pulses++;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, message);
    end
  endtask

  task automatic expect_sleep_state(input string label);
    check(HDR_N === 1'b1, {label, ": HDR_N high"});
    check(BLEED_EN === 1'b0, {label, ": BLEED_EN low"});
    check(PRE_N === 1'b1, {label, ": PRE_N high"});
    check(WLEN_N === 1'b1, {label, ": WLEN_N high"});
    check(WDEN === 1'b0, {label, ": WDEN low"});
    check(SAE === 1'b0, {label, ": SAE low"});
    check(READY === 1'b0, {label, ": READY low"});
  endtask

  // Drive inputs just after a rising edge
  task automatic next_cycle(input bit enable, input bit write, input logic [3:0] address,
                            input bit sleep_request);
    @(posedge CLK);
    #INPUT_DELAY;
    EN = enable;
    WE = write;
    ADDR = address;
    SLEEP = sleep_request;
  endtask

  // Count rising edges up to READY
  task automatic expect_ready_on_fourth_edge(input string label);
    for (int edge_index = 1; edge_index <= 4; edge_index++) begin
      @(posedge CLK);
      #INPUT_DELAY;
      if (edge_index < 4)
        check(READY === 1'b0, $sformatf("%s: READY still low after edge %0d", label, edge_index));
      else
        check(READY === 1'b1, $sformatf("%s: READY high after edge 4", label));
    end
  endtask

  // Idle cycle
  task automatic idle_cycle();
    int pulses_before;
    next_cycle(1'b0, 1'b0, 4'd9, 1'b0);
    pulses_before = wl_pulses;
    @(posedge CLK);
    #0.5;
    check(WLEN_N === 1'b1 && PRE_N === 1'b0 && DLE === 1'b1, "idle: no word line, precharge on, DLE high");
    @(negedge CLK);
    #5.0;
    check(wl_pulses == pulses_before, "idle: no word line pulse");
  endtask

  // Stall each step of the write close
  // Holding one delayed feedback net shows that every later step waits for
  // it, which the zero-delay kit models cannot show by timing alone.
  task automatic stall_write_close(input logic [3:0] address);
    #0.5;
    check(WLEN_N === 1'b1, "stall: WLEN_N rises at CLK falling");
    check(WDEN === 1'b1 && PRE_N === 1'b1 && DLE === 1'b0 && A === address,
          "stall: WDEN waits for the word line");
    release dut.wl_closed_late;
    force dut.wden_late = 1'b1;
    #2.0;
    check(WDEN === 1'b0, "stall: WDEN falls after the word line closes");
    check(PRE_N === 1'b1 && DLE === 1'b0 && A === address, "stall: PRE_N waits for WDEN");
    release dut.wden_late;
    force dut.pre_late = 1'b1;
    #2.0;
    check(PRE_N === 1'b0, "stall: PRE_N falls after WDEN");
    check(DLE === 1'b0 && A === address, "stall: DLE and the latches wait for PRE_N");
    release dut.pre_late;
  endtask

  // Write cycle
  task automatic write_cycle(input logic [3:0] address, input bit stall = 1'b0);
    next_cycle(1'b1, 1'b1, address, 1'b0);
    @(posedge CLK);
    #0.5;
    EN = 1'b0;
    ADDR = ~address;
    check(WLEN_N === 1'b0, "write: WLEN_N low after rising edge");
    check(DLE === 1'b0 && WMODE === 1'b1 && WDEN === 1'b1 && PRE_N === 1'b1,
          "write: DLE low, WMODE, WDEN and PRE_N high");
    check(A === address, "write: A holds the latched address");
    check(REPLICA_OFF === 1'b1, "write: replica row deselected");
    check(SAE === 1'b0, "write: SAE low");
    #(RDONE_DELAY + 1.0);
    check(RDONE === 1'b1, "write: replica stand-in raised RDONE");
    check(WLEN_N === 1'b0, "write: RDONE does not end the word line");
    check(SAE === 1'b0, "write: RDONE does not assert SAE");
    check(A === address, "write: address latch closed while CLK is high");
    if (stall) begin
      force dut.wl_closed_late = 1'b0;
      @(negedge CLK);
      stall_write_close(address);
    end else
      @(negedge CLK);
    #5.0;
    check(WLEN_N === 1'b1 && WDEN === 1'b0 && PRE_N === 1'b0 && DLE === 1'b1 && WMODE === 1'b0,
          "write: every output back to idle after CLK falls");
    check(wlen_rise_at < wden_fall_at, "write: WLEN_N rises before WDEN falls");
    check(wden_fall_at < pre_fall_at, "write: WDEN falls before PRE_N falls");
    check(pre_fall_at < dle_rise_at, "write: PRE_N falls before DLE rises");
    check(pre_fall_at < address_change_at, "write: address latch reopens after PRE_N falls");
    check(A === ~address, "write: address latch follows ADDR again");
  endtask

  // Read cycle
  task automatic read_cycle(input logic [3:0] address, input bit replica_answers);
    next_cycle(1'b1, 1'b0, address, 1'b0);
    replica_enabled = replica_answers;
    @(posedge CLK);
    #0.5;
    EN = 1'b0;
    check(WLEN_N === 1'b0 && PRE_N === 1'b1, "read: word line on, precharge off");
    check(DLE === 1'b1 && WDEN === 1'b0 && WMODE === 1'b0, "read: write path idle");
    check(A === address, "read: A holds the latched address");
    check(REPLICA_OFF === 1'b0, "read: replica row selected");
    check(SAE === 1'b0, "read: SAE waits for RDONE");
    #(RDONE_DELAY + 1.0);
    if (replica_answers) begin
      check(WLEN_N === 1'b1, "read: RDONE ends the word line");
      check(SAE === 1'b1, "read: RDONE asserts SAE");
      check(rdone_rise_at < sae_rise_at && rdone_rise_at < wlen_rise_at,
            "read: SAE and the end of the word line follow RDONE");
      check(PRE_N === 1'b1, "read: precharge stays off until CLK falls");
    end else begin
      check(WLEN_N === 1'b0, "read without RDONE: word line stays on while CLK is high");
      check(SAE === 1'b0, "read without RDONE: no SAE");
    end
    @(negedge CLK);
    #0.1;
    check(SAE === 1'b0, "read: SAE released at CLK falling");
    check(WLEN_N === 1'b1, "read: word line closed at CLK falling");
    #5.0;
    check(PRE_N === 1'b0, "read: precharge back on");
    check(RDONE === 1'b0, "read: replica stand-in released RDONE");
    replica_enabled = 1'b1;
  endtask

  initial begin
    $display("tb_sequencer: reset");
    #0.5 RESET_N = 1'b0;
    #3.0;
    expect_sleep_state("reset");

    // Wake from reset with SLEEP low
    clock_running = 1'b1;
    @(posedge CLK);
    #2.0;
    RESET_N = 1'b1;
    #0.5;
    check(HDR_N === 1'b0 && BLEED_EN === 1'b1, "reset release: header on at once");
    check(PRE_N === 1'b0, "reset release: precharge back on");
    $display("tb_sequencer: wake after reset");
    expect_ready_on_fourth_edge("wake after reset");

    $display("tb_sequencer: idle, write, read");
    idle_cycle();
    write_cycle(4'd5);
    read_cycle(4'd5, 1'b1);
    write_cycle(4'd10, 1'b1);
    read_cycle(4'd10, 1'b0);
    idle_cycle();

    // Enter sleep from an idle cycle
    // A sleep request that meets an access waits for the next idle cycle.
    $display("tb_sequencer: sleep");
    next_cycle(1'b1, 1'b0, 4'd6, 1'b1);
    @(posedge CLK);
    #0.5;
    EN = 1'b0;
    check(WLEN_N === 1'b0 && HDR_N === 1'b0 && READY === 1'b1, "sleep request during a read: read goes on");
    #INPUT_DELAY;
    check(HDR_N === 1'b0 && READY === 1'b1, "sleep request during a read: still awake");
    next_cycle(1'b0, 1'b0, 4'd0, 1'b1);
    @(posedge CLK);
    #INPUT_DELAY;
    expect_sleep_state("sleep");
    @(negedge CLK);
    clock_running = 1'b0;
    #200.0;
    expect_sleep_state("sleep, clock stopped");

    // Wake with the clock stopped
    SLEEP = 1'b0;
    #0.5;
    check(HDR_N === 1'b0 && BLEED_EN === 1'b1, "wake: header on without a clock edge");
    check(PRE_N === 1'b0, "wake: precharge on with the header");
    check(READY === 1'b0, "wake: READY low before the clock restarts");
    #3.0;
    clock_running = 1'b1;

    // Hold EN high over the READY edge, which must not start an access
    fork
      expect_ready_on_fourth_edge("wake from sleep");
      begin
        repeat (3) @(posedge CLK);
        #INPUT_DELAY;
        EN = 1'b1;
        WE = 1'b0;
        ADDR = 4'd3;
      end
    join
    check(WLEN_N === 1'b1, "wake: no access on the READY edge");
    @(posedge CLK);
    #0.5;
    check(WLEN_N === 1'b0, "wake: first access on the edge after READY");
    EN = 1'b0;
    @(negedge CLK);
    #5.0;

    $display("tb_sequencer: write and read after wake");
    write_cycle(4'd15);
    read_cycle(4'd15, 1'b1);

    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "tb_sequencer failed");
    $finish;
  end

endmodule
