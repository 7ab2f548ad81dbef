* lubsr6 macro, 16 words by 16 bits

.subckt lubsr6 VDD VSS CLK RESET_N SLEEP READY EN WE ADDR3 ADDR2 ADDR1 ADDR0
+ DIN15 DIN14 DIN13 DIN12 DIN11 DIN10 DIN9 DIN8 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0
+ DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10 DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
+ TRIM1 TRIM0

* control
xseq CLK RESET_N SLEEP EN WE ADDR3 ADDR2 ADDR1 ADDR0 rdone a3 a2 a1 a0
+ wlen_n wmode wden dle pre_n sae hdr_n bleed_en READY replica_off VDD VSS lubsr6_sequencer

* array supply and word-line rail
xhdr hdr_n VDD vdda lubsr6_header
xrail VDD VSS bleed_en TRIM1 TRIM0 wmode vrail lubsr6_wl_rail

* rows and replica
xdec a3 a2 a1 a0 wlen_n vrail VDD VSS wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 lubsr6_decoder
xrep wlen_n replica_off pre_n rdone bleed_en vrail VDD vdda VSS lubsr6_replica

* columns
xcol0 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 DIN0 DOUT0 dle wden pre_n sae VDD vdda VSS lubsr6_column
xcol1 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 DIN1 DOUT1 dle wden pre_n sae VDD vdda VSS lubsr6_column
xcol2 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 DIN2 DOUT2 dle wden pre_n sae VDD vdda VSS lubsr6_column
xcol3 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 DIN3 DOUT3 dle wden pre_n sae VDD vdda VSS lubsr6_column
xcol4 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 DIN4 DOUT4 dle wden pre_n sae VDD vdda VSS lubsr6_column
xcol5 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 DIN5 DOUT5 dle wden pre_n sae VDD vdda VSS lubsr6_column
xcol6 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 DIN6 DOUT6 dle wden pre_n sae VDD vdda VSS lubsr6_column
xcol7 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 DIN7 DOUT7 dle wden pre_n sae VDD vdda VSS lubsr6_column
xcol8 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 DIN8 DOUT8 dle wden pre_n sae VDD vdda VSS lubsr6_column
xcol9 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 DIN9 DOUT9 dle wden pre_n sae VDD vdda VSS lubsr6_column
xcol10 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 DIN10 DOUT10 dle wden pre_n sae VDD vdda VSS lubsr6_column
xcol11 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 DIN11 DOUT11 dle wden pre_n sae VDD vdda VSS lubsr6_column
xcol12 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 DIN12 DOUT12 dle wden pre_n sae VDD vdda VSS lubsr6_column
xcol13 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 DIN13 DOUT13 dle wden pre_n sae VDD vdda VSS lubsr6_column
xcol14 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 DIN14 DOUT14 dle wden pre_n sae VDD vdda VSS lubsr6_column
xcol15 wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0 DIN15 DOUT15 dle wden pre_n sae VDD vdda VSS lubsr6_column

* The word lines, PRE_N, SAE, DLE, WDEN and VDDA run inside the extracted
* column slices, so only the wires outside the array are estimated here.
* The floorplan is that of the datasheet's area estimate. The replica column
* sits left of the 16 slices, the 12 um decoder strip left of it along the
* rows, and the sequencer block (about 34 um square) below the decoder beside
* the replica column's periphery, with the rail and the header below it. Each
* length is taken at 0.172 fF/um on met1 and 0.136 fF/um on met2, the sky130hd
* figures of the OpenROAD flow. Every receiving block is in this netlist, so
* no pin load is added, and the sequencer's own routing is in its netlist.
* WLEN_N to the row drivers (about 40 um of met2), VRAIL along the decoder
* (about 60 um of met2)
cwire_wlen_n wlen_n VSS 5f
* REPLICA_OFF beside WLEN_N to the replica row driver (about 40 um of met2)
cwire_replica_off replica_off VSS 5f
cwire_vrail vrail VSS 8f

* SAE to slice 0, 17 um of met1 past the decoder and the replica column
* and 5 um of met2
cwire_sae sae VSS 3.6f

* DLE and WDEN to the write drivers, 17 um of met1 and 10 um of met2
cwire_dle dle VSS 4.3f
cwire_wden wden VSS 4.3f

* PRE_N to the precharge row and the replica's precharge, 17 um of met1 and
* 15 um of met2
cwire_pre_n pre_n VSS 5.0f

* A[3:0] up to the predecoder at the foot of the decoder, 11 um of met2 and
* 6 um of met1 each
cwire_a3 a3 VSS 2.5f
cwire_a2 a2 VSS 2.5f
cwire_a1 a1 VSS 2.5f
cwire_a0 a0 VSS 2.5f

* RDONE from the replica detector, 15 um of met1 and 5 um of met2
cwire_rdone rdone VSS 3.3f

* BLEED_EN down to the rail (20 um of met2) and across to the replica
* detector (20 um of met1)
cwire_bleed_en bleed_en VSS 6.2f

* WMODE down to the rail and HDR_N down to the header, 20 um of met2 each
cwire_wmode wmode VSS 2.7f
cwire_hdr_n hdr_n VSS 2.7f
.ends lubsr6
