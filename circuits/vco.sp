* ==============================================================================
* vco.sp  oscillator level: coil, core, bank and buffer
* ==============================================================================

.include vco_core.sp
.include vco_bank.sp
.include vco_buffer.sp

.subckt vco vctrl band3 band2 band1 band0 out_p out_n ibias_vco ibias_buf vdd vss
xcoil    tank_p tank_n tap coil
xcore    tank_p tank_n tap vctrl ibias_vco vdd vss vco_core
xbank    tank_p tank_n band3 band2 band1 band0 vdd vss vco_bank
xbuffer  tank_p tank_n out_p out_n ibias_buf vdd vss vco_buffer

* estimated wire load
cw_tank_p tank_p vss 10f
cw_tank_n tank_n vss 10f
cw_tap    tap    vss 10f
.ends vco
