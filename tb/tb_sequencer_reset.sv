// lubsr6 sequencer reset test
`timescale 1ns / 1ps

module tb_sequencer_reset;

  localparam real HALF_PERIOD = 12.5;
  localparam real INPUT_DELAY = 3.0;
  localparam real SAMPLE_STEP = 0.25;
  localparam int  REPORT_LIMIT = 10;

  // The kit models give latches and flip-flops one unit of delay, and READY
  // is cleared through two of them, so sampling starts this long after
  // RESET_N first falls.
  localparam real SETTLE = 2.5;

  // Inputs other than CLK start unknown and stay so through the first reset,
  // so that only RESET_N can make the outputs defined.
  logic       CLK = 1'b0;
  logic       RESET_N = 1'b1;
  logic       SLEEP = 1'bx;
  logic       EN = 1'bx;
  logic       WE = 1'bx;
  logic [3:0] ADDR = 4'bx;
  logic       RDONE = 1'bx;
  logic [3:0] A;
  logic       WLEN_N, WMODE, WDEN, DLE, PRE_N, SAE, HDR_N, BLEED_EN, READY, REPLICA_OFF;

  lubsr6_sequencer dut (.*);

  int unknown_outputs = 0;
  int samples = 0;
  bit sampling = 1'b0;
  bit clock_running = 1'b1;

  always begin
    wait (clock_running);
    #HALF_PERIOD CLK = 1'b1;
    #HALF_PERIOD CLK = 1'b0;
  end

  // Replica stand-in
  always @(negedge WLEN_N) RDONE <= #3.0 1'b1;
  always @(negedge PRE_N) RDONE <= #1.0 1'b0;

  // Sample every output
  always begin
    wait (sampling);
    #SAMPLE_STEP;
    samples++;
    // Reduce with XOR, which is X when any bit is X or Z
    if ((^{A, WLEN_N, WMODE, WDEN, DLE, PRE_N, SAE, HDR_N, BLEED_EN, READY, REPLICA_OFF}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= REPORT_LIMIT)
        $display("unknown output at %0.2f ns: A=%b WLEN_N=%b WMODE=%b WDEN=%b DLE=%b PRE_N=%b SAE=%b HDR_N=%b BLEED_EN=%b READY=%b REPLICA_OFF=%b",
                 $realtime, A, WLEN_N, WMODE, WDEN, DLE, PRE_N, SAE, HDR_N, BLEED_EN, READY, REPLICA_OFF);
    end
  end

  task automatic drive(input bit enable, input bit write, input logic [3:0] address);
    @(posedge CLK);
    #INPUT_DELAY;
    EN = enable;
    WE = write;
    ADDR = address;
  endtask

  task automatic access_mix(input int cycles);
    for (int index = 0; index < cycles; index++)
      drive(index % 3 != 2, index % 2 == 0, 4'(index * 5));
  endtask

  initial begin
    $display("tb_sequencer_reset: RESET_N low with the clock running");
    #0.5 RESET_N = 1'b0;
    #SETTLE sampling = 1'b1;
    repeat (3) @(posedge CLK);

    $display("tb_sequencer_reset: release with SLEEP low, wake, accesses");
    #INPUT_DELAY;
    {SLEEP, EN, WE, ADDR, RDONE} = '0;
    RESET_N = 1'b1;
    access_mix(12);

    $display("tb_sequencer_reset: reset in the middle of a write");
    drive(1'b1, 1'b1, 4'd9);
    @(posedge CLK);
    #2.0 RESET_N = 1'b0;
    SLEEP = 1'b1;
    repeat (2) @(posedge CLK);

    $display("tb_sequencer_reset: release with SLEEP high, clock stopped, wake");
    #INPUT_DELAY RESET_N = 1'b1;
    @(negedge CLK);
    clock_running = 1'b0;
    #100.0 SLEEP = 1'b0;
    #5.0 clock_running = 1'b1;
    access_mix(8);

    $display("tb_sequencer_reset: sleep from idle and wake");
    drive(1'b0, 1'b0, 4'd0);
    SLEEP = 1'b1;
    repeat (2) @(posedge CLK);
    SLEEP = 1'b0;
    access_mix(8);

    sampling = 1'b0;
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0)
      $fatal(1, "tb_sequencer_reset failed");
    $finish;
  end

endmodule
