rutile_lna two-tone intermodulation at 490 and 510 MHz
.include rutile_dut.sp

* power the LNA and draw the reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* drive two tones through the board DC block, -40 dBm each first
* An EMF of 6.325 mV per tone is -40 dBm available from 50 ohm.
.param tone=6.325m
vone emf mid dc 0 sin(0 {tone} 490meg)
vtwo mid 0 dc 0 sin(0 {tone} 510meg)
rsrc emf port 50
cblock port rfin 1n
vjoin rfin_cs rfin 0

.control
set wr_singlescale
set wr_vecnames

* settle 40 ns, then keep two periods of the 20 MHz beat
tran 5p 140n 40n 5p
linearize v(outp) v(outn) v(emf)
wrdata twotone_m40.txt v(outp) v(outn) v(emf)

* raise each tone to -30 dBm and run again
alterparam tone=20m
reset
tran 5p 140n 40n 5p
linearize v(outp) v(outn) v(emf)
wrdata twotone_m30.txt v(outp) v(outn) v(emf)
.endc
.end
