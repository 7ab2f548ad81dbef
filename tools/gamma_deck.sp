lubsr6 Gamma sweep, tt, @VDD@ V, 27 C

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=@VDD@
.param w_pu=0.42 l_pu=@L_PU@ w_pd=0.84 l_pd=@L_PD@ w_pg=@W_PG@ l_pg=@L_PG@

@CELL@
@RAIL@

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* read cell: word line from the rail at the mid code, bitlines at VDD
xrail vdd vss vdd vdd vss vss wl_read lubsr6_wl_rail
xread vdd vdd wl_read vdd vss q_read qb_read sized_bitcell

* write cell: full word line, BL low writes Q to 0
xwrite vss vdd vdd vdd vss q_write qb_write sized_bitcell

* forcing networks, switched between 1 mohm and 1 Tohm by alter
vforce force 0 0
rq_read force q_read 1e12
rqb_read force qb_read 1e12
rq_write force q_write 1e12
rqb_write force qb_write 1e12

.control
@CASES@
.endc
.end
