rutile_lna noise contributors at 170, 500 and 900 MHz
.include rutile_dut.sp

* power the LNA and draw the reference
vdd vdd 0 {vdd}
iref vdd iref 100u

* drive from a noiseless source, whose 290 K noise the NF adds
vemf emf 0 dc 0 ac 1
rsrc emf port 50 noisy=0
cblock port rfin 1n
vjoin rfin_cs rfin 0

.control
set filetype=ascii

* write every generator's output density at each spot frequency
noise v(outp, outn) vemf lin 1 170e6 170e6 1
write noise_sum_170.raw
noise v(outp, outn) vemf lin 1 500e6 500e6 1
write noise_sum_500.raw
noise v(outp, outn) vemf lin 1 900e6 900e6 1
write noise_sum_900.raw
let output_noise_900 = onoise_spectrum
print output_noise_900
.endc
.end
