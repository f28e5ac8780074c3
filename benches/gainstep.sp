Galtone gain step: gain code 01 to 11 at 150 us through galtone_ctrl, edges counted from 250 us
.include ../circuits/galtone_filter.spice
.include ../circuits/galtone_limiter.spice
.include ../circuits/galtone_top.spice

* SUPPLY AND REFERENCE
* 10 us ramp, no operating point
Vdd vdd 0 pwl(0 0 10u {vdd})
Iref 0 iref pwl(0 0 10u 5u)

* MIXER
* 1 mV peak differential at 100 kHz, 1 kOhm a side at vdd/2
Vcm cm 0 pwl(0 0 10u {vdd/2})
Vsp sp cm sin(0 0.5m 100k)
Vsn sn cm sin(0 -0.5m 100k)
Rsp sp inp 1k
Rsn sn inn 1k

* CONTROLLER
* galtone_ctrl runs in Icarus through d_cosim, built from rtl/ into the run's folder before tran.
* The bridges have one threshold each, since a level between two is unknown, and Icarus takes a
* step from 0 to unknown as a second rising edge.

* 20 MHz clock, 1 ns edges, in two bursts
* It runs from 0 to 3 us and from 149 to 151 us only. Each clock cycle costs the solver about 25
* time points (a free-running clock made the run eight times longer), and the codes are static
* registers between writes.
Vclk clk clk_late pulse(0 {vdd} 25n 1n 1n 24n 50n 60)
Vclk_late clk_late 0 pulse(0 {vdd} 149.025u 1n 1n 24n 50n 40)
Vreset reset_n 0 pwl(0 0 1u 0 1.001u {vdd})

* gain 01 and hyst 01 on the edges at 1.525 and 1.575 us, gain 11 on the edge at 150.025 us
Vwrite write 0 pwl(0 0 1.5u 0 1.501u {vdd} 1.6u {vdd} 1.601u 0 150u 0 150.001u {vdd} 150.05u {vdd} 150.051u 0)
Vaddress2 address2 0 0
Vaddress1 address1 0 0
Vaddress0 address0 0 pwl(0 0 1.55u 0 1.551u {vdd} 1.6u {vdd} 1.601u 0)
Vdata4 data4 0 0
Vdata3 data3 0 0
Vdata2 data2 0 0
Vdata1 data1 0 pwl(0 0 150u 0 150.001u {vdd})
Vdata0 data0 0 pwl(0 0 1.5u 0 1.501u {vdd})
* galtone_tune is not in the IP yet: its comparator input is held low, and no search is started
Vtune tune_out 0 0

Ainputs [clk reset_n write address2 address1 address0 data4 data3 data2 data1 data0 tune_out]
+ [clk_d reset_n_d write_d address2_d address1_d address0_d data4_d data3_d data2_d data1_d data0_d tune_out_d]
+ to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})

Actrl [clk_d reset_n_d write_d address2_d address1_d address0_d data4_d data3_d data2_d data1_d data0_d tune_out_d]
+ [read4_d read3_d read2_d read1_d read0_d gain1_d gain0_d hyst1_d hyst0_d cap4_d cap3_d cap2_d cap1_d cap0_d
+  tune_enable_d tune_reset_d tune_integrate_d tune_chop_d]
+ galtone_ctrl
.model galtone_ctrl d_cosim simulation="ivlng" sim_args=["galtone_ctrl.vvp"]

* codes to the pins through 1 kOhm
Acodes [gain1_d gain0_d hyst1_d hyst0_d cap4_d cap3_d cap2_d cap1_d cap0_d]
+ [gain1_out gain0_out hyst1_out hyst0_out cap4_out cap3_out cap2_out cap1_out cap0_out] to_pins
.model to_pins dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
Rg1 gain1_out gain1 1k
Rg0 gain0_out gain0 1k
Rh1 hyst1_out hyst1 1k
Rh0 hyst0_out hyst0 1k
Rc4 cap4_out cap4 1k
Rc3 cap3_out cap3 1k
Rc2 cap2_out cap2 1k
Rc1 cap1_out cap1 1k
Rc0 cap0_out cap0 1k

* tuning outputs, which no cell of the IP takes yet
Atune [tune_enable_d tune_reset_d tune_integrate_d tune_chop_d]
+ [tune_enable tune_reset tune_integrate tune_chop] to_pins

Xdut inp inn out iref gain0 gain1 hyst0 hyst1 cap0 cap1 cap2 cap3 cap4 vdd 0 galtone_top
Cload out 0 50f

.save v(inp) v(inn) v(out) v(xdut.fil_p) v(xdut.fil_n) v(xdut.lim_p) v(xdut.lim_n) i(vdd)
.save v(vdd) v(clk) v(gain1) v(gain0) v(hyst1) v(hyst0) v(cap4) v(cap0)
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice lowers trtol to 1 for XSPICE devices; the bridges need no truncation control, and the
* analog part keeps the default of the other decks.
set xtrtol=7

* controller build
* d_cosim waits for ever on a missing vvp, so a failed build stops the run here.
set built = `iverilog -g2012 -s galtone_ctrl -o galtone_ctrl.vvp $ROOT/rtl/galtone_ctrl.sv > iverilog.log 2>&1 && echo 1 || echo 0`
if $built = 0
  echo "Error: galtone_ctrl did not build, see iverilog.log"
  quit 1
end

tran 20n 450u 0 100n uic
let filter_out = v(xdut.fil_p) - v(xdut.fil_n)
wrdata gainstep_out.txt v(out) filter_out

* code edges at the pins
meas tran supply find v(vdd) at=100u > /dev/null
let half = supply/2
meas tran gain_low_s when v(gain1)=$&half fall=1 > /dev/null
meas tran hyst_high_s when v(hyst0)=$&half rise=1 > /dev/null
meas tran gain_high_s when v(gain1)=$&half rise=1 from=100u > /dev/null
let gain_low_us = gain_low_s*1e6
let hyst_high_us = hyst_high_s*1e6
let gain_load_ns = (gain_high_s - 150.025u)*1e9
echo "gain_low_us = $&gain_low_us"
echo "hyst_high_us = $&hyst_high_us"
echo "gain_load_ns = $&gain_load_ns"
.endc
.end
