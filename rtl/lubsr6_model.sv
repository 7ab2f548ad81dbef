// lubsr6 timed model
`timescale 1ns / 1ps

// Delays are at the mid trim code (TRIM = 2'b10). The defaults are round
// figures for ss_0C_1v62, and tools/model_bench.py sets every delay from
// block simulations at its corner.
module lubsr6_model #(
  // CLK at the pin to WLEN_N, sequencer gates and buffer into the row drivers
  parameter real T_CLK_WLEN = 0.4,
  // WLEN_N to the selected word line at half of VRAIL
  parameter real T_WORD_LINE = 1.3,
  // WLEN_N to RDONE, replica row driver, replica bitline and detector
  parameter real T_REPLICA = 2.1,
  // PRE_N to RDONE low, replica bitline precharged again
  parameter real T_REPLICA_RESET = 1.2,
  // RDONE to SAE, sequencer gates and buffer into the sense amplifiers
  parameter real T_RDONE_SAE = 0.6,
  // SAE to DOUT at VDD/2, sense amplifier, output latch and DOUT buffer
  parameter real T_SENSE = 1.6
) (
  input  logic        CLK,
  input  logic        RESET_N,
  input  logic        SLEEP,
  input  logic        EN,
  input  logic        WE,
  input  logic [3:0]  ADDR,
  input  logic [15:0] DIN,
  input  logic [1:0]  TRIM,
  output logic [15:0] DOUT,
  output logic        READY
);

  // Read access along the self-timed path
  localparam real T_ACCESS = T_CLK_WLEN + T_REPLICA + T_RDONE_SAE + T_SENSE;

  logic [3:0] row;
  logic       wlen_n;
  logic       wmode;
  logic       wden;
  logic       dle;
  logic       pre_n;
  logic       sae;
  logic       hdr_n;
  logic       bleed_en;
  logic       replica_off;
  logic       rdone = 1'b0;

  logic       wlen_n_late;
  logic       word_line;
  logic       sae_late;
  logic       retention;

  logic [15:0] memory [16];
  logic [15:0] din_latch;
  logic [15:0] bitline = 'x;
  logic [15:0] dout_latch = 'x;

  // Sequencer
  lubsr6_sequencer sequencer (
    .CLK      (CLK),
    .RESET_N  (RESET_N),
    .SLEEP    (SLEEP),
    .EN       (EN),
    .WE       (WE),
    .ADDR     (ADDR),
    .RDONE    (rdone),
    .A        (row),
    .WLEN_N   (wlen_n),
    .WMODE    (wmode),
    .WDEN     (wden),
    .DLE      (dle),
    .PRE_N    (pre_n),
    .SAE      (sae),
    .HDR_N    (hdr_n),
    .BLEED_EN (bleed_en),
    .READY    (READY),
    .REPLICA_OFF (replica_off)
  );

  // Delay the sequencer outputs on the read path
  // The kit models have no gate delay, so the gates' share of each stage is
  // added here, once, on the sequencer's output.
  assign #(T_CLK_WLEN) wlen_n_late = wlen_n;
  assign #(T_RDONE_SAE) sae_late = sae;

  // Decoder and word line
  assign #(T_WORD_LINE) word_line = ~wlen_n_late;

  // Replica column and detector
  // RWL follows WLEN_N in reads only, so RDONE stays low in writes.
  always @(negedge wlen_n_late)
    if (!replica_off)
      rdone <= #(T_REPLICA) 1'b1;

  always @(negedge pre_n)
    rdone <= #(T_REPLICA_RESET) 1'b0;

  // Array supply
  // HDR_N high puts VDDA on the retention clamp. The cells keep their data
  // there, but a word line opened at that level would lose the row.
  assign retention = hdr_n;

  // DIN latch in the write drivers, open while DLE is high
  always_latch
    if (dle)
      din_latch <= DIN;

  // Write the selected row, or read it onto the bitlines
  always @(posedge word_line)
    if (retention)
      memory[row] <= 'x;
    else if (wden)
      memory[row] <= din_latch;
    else
      bitline <= memory[row];

  // Precharge clears the split
  always @(negedge pre_n)
    bitline <= 'x;

  // Sense amplifier and output latch
  // The latch holds DOUT between reads and through sleep, because it runs
  // from VDD.
  always @(posedge sae_late)
    dout_latch <= #(T_SENSE) bitline;

  assign DOUT = dout_latch;

endmodule
