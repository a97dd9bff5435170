rutile_lna open-circuit impedances at rfin, outp and outn for the Touchstone views
.include ../circuit/rutile_lna.spice

* place the LNA bare: no pad, no loads, rfin_cs joined to rfin at the pin
xdut rfin rfin_cs outp outn iref trim0 trim1 trim2 pd vdd 0 rutile_lna
vjoin rfin_cs rfin 0

* hold trim code 3 and pd low
.include trim_code.sp
vpd pd 0 0

* power the LNA and draw the reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* drive one port at a time with a current that is zero at DC, so no port moves the operating point
.param drive1=1 drive2=0 drive3=0
ione 0 rfin dc 0 ac {drive1}
itwo 0 outp dc 0 ac {drive2}
ithree 0 outn dc 0 ac {drive3}

.control
op
let idd_ma = -i(vdd) * 1000
print idd_ma
set wr_singlescale
set wr_vecnames

* sweep 10 MHz to 10 GHz, and the band in 10 MHz steps so that 170, 500 and 900 MHz are exact
ac dec 40 10e6 10e9
wrdata views1_log.txt v(rfin) v(outp) v(outn)
ac lin 74 170e6 900e6
wrdata views1_band.txt v(rfin) v(outp) v(outn)

* drive outp
alterparam drive1=0
alterparam drive2=1
reset
ac dec 40 10e6 10e9
wrdata views2_log.txt v(rfin) v(outp) v(outn)
ac lin 74 170e6 900e6
wrdata views2_band.txt v(rfin) v(outp) v(outn)

* drive outn
alterparam drive2=0
alterparam drive3=1
reset
ac dec 40 10e6 10e9
wrdata views3_log.txt v(rfin) v(outp) v(outn)
ac lin 74 170e6 900e6
wrdata views3_band.txt v(rfin) v(outp) v(outn)
.endc
.end
