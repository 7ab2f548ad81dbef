// lubsr6 sequencer

module lubsr6_sequencer (
  input  logic       CLK,
  input  logic       RESET_N,
  input  logic       SLEEP,
  input  logic       EN,
  input  logic       WE,
  input  logic [3:0] ADDR,
  input  logic       RDONE,
  output logic [3:0] A,
  output logic       WLEN_N,
  output logic       WMODE,
  output logic       WDEN,
  output logic       DLE,
  output logic       PRE_N,
  output logic       SAE,
  output logic       HDR_N,
  output logic       BLEED_EN,
  output logic       READY,
  output logic       REPLICA_OFF
);

  logic       en_q;
  logic       we_q;
  logic [3:0] addr_q;
  logic       asleep;
  logic       header_off;
  logic [3:0] wake_count;
  logic       latch_open;

  logic wlen_n_core;
  logic write_core;
  logic pre_n_core;
  logic dle_core;
  logic sae_core;

  wire wl_closed_mid;
  wire wl_closed_late;
  wire wden_late;
  wire pre_late;

  // Header and bleed
  // The header turns on straight from SLEEP and RESET_N, without waiting for a
  // clock, while asleep only remembers that the macro went to sleep.
  always_ff @(posedge CLK or negedge RESET_N)
    if (!RESET_N)
      asleep <= 1'b1;
    else
      asleep <= SLEEP & ~en_q;

  assign header_off = asleep & (SLEEP | ~RESET_N);

  // Count four edges after wake
  // The first two stages are the synchroniser for the asynchronous wake.
  always_ff @(posedge CLK or posedge header_off)
    if (header_off)
      wake_count <= '0;
    else
      wake_count <= {wake_count[2:0], 1'b1};

  assign READY = wake_count[3];
  assign BLEED_EN = ~header_off;

  // Address and control latches
  // They stay closed after CLK falls until precharge is back on, so the
  // address and DIN latches never move under an open word line.
  assign latch_open = ~(CLK | pre_late);

  always_latch
    if (!RESET_N) begin
      en_q   <= 1'b0;
      we_q   <= 1'b0;
      addr_q <= '0;
    end else if (latch_open) begin
      en_q   <= EN & READY;
      we_q   <= WE;
      addr_q <= ADDR;
    end

  assign A = addr_q;

  // Deselect the replica row in writes
  // Only a read is timed by the replica bitline. The latched WE is steady
  // while WLEN_N is low, as the latched address is.
  assign REPLICA_OFF = we_q;

  // Word line, sense enable and write drivers
  assign wlen_n_core = ~(CLK & en_q & ~(RDONE & ~we_q));
  assign sae_core    = CLK & en_q & ~we_q & RDONE;
  assign write_core  = en_q & we_q & (CLK | ~wl_closed_late);

  // Precharge off while asleep or while an access is under way
  assign pre_n_core = header_off | (en_q & (CLK | ~wl_closed_late | wden_late));

  // Close DIN latches for a write
  assign dle_core = ~(en_q & we_q & (CLK | pre_late));

  // Order the end of a write
  // Each step waits for the previous output, after its buffer, and a kit
  // delay cell, so the order holds at every load and corner. The word line
  // gets two delay cells because its row drivers and the bitcells must also
  // settle before the drivers let go.
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 wl_closed_delay_1 (.A(WLEN_N), .X(wl_closed_mid));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 wl_closed_delay_2 (.A(wl_closed_mid), .X(wl_closed_late));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 wden_delay      (.A(WDEN),   .X(wden_late));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 pre_delay       (.A(PRE_N),  .X(pre_late));

  // Drive the macro loads
  // Sized for the supply current: a buf_8 spends about twice the charge of
  // a buf_4 on itself, and the loads are met in well under a nanosecond.
  (* keep *) sky130_fd_sc_hd__buf_4 wlen_n_buffer (.A(wlen_n_core), .X(WLEN_N));
  (* keep *) sky130_fd_sc_hd__buf_4 pre_n_buffer  (.A(pre_n_core),  .X(PRE_N));
  (* keep *) sky130_fd_sc_hd__buf_4 sae_buffer    (.A(sae_core),    .X(SAE));
  (* keep *) sky130_fd_sc_hd__buf_4 wden_buffer   (.A(write_core),  .X(WDEN));
  (* keep *) sky130_fd_sc_hd__buf_2 wmode_buffer  (.A(write_core),  .X(WMODE));
  (* keep *) sky130_fd_sc_hd__buf_4 dle_buffer    (.A(dle_core),    .X(DLE));
  (* keep *) sky130_fd_sc_hd__buf_2 hdr_n_buffer  (.A(header_off),  .X(HDR_N));

endmodule
