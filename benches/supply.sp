rutile_lna supply to differential output gain, and the output noise a supply spur must stay under
.include rutile_dut.sp

* ripple the supply, draw the reference from it
vdd vdd 0 dc {vdd} ac 1
iref vdd iref 100u

* hold the source quiet; it is noiseless here, and its 290 K noise is added below as in the NF
vemf emf 0 dc 0 ac 0
rsrc emf port 50 noisy=0
cblock port rfin 1n
vjoin rfin_cs rfin 0

.control
ac dec 20 100e3 1e9
let ripple = db(v(outp) - v(outn))
meas ac supply_1mhz_db find ripple at=1e6
meas ac supply_4mhz_db find ripple at=4e6
meas ac supply_100mhz_db find ripple at=100e6
meas ac supply_500mhz_db find ripple at=500e6
let lnaout_ripple = db(v(xdut.lnaout))
meas ac lnaout_1mhz_db find lnaout_ripple at=1e6
meas ac lnaout_4mhz_db find lnaout_ripple at=4e6

* the output noise over the band, with the source's noise at 290 K (4 k 290 K 50 ohm) carried to the
* output by the gain from the EMF, onoise over inoise
alter vdd acmag=0
alter vemf acmag=1
noise v(outp, outn) vemf lin 74 170e6 900e6
setplot noise1
let density = sqrt(onoise_spectrum^2 + 4 * boltz * 290 * 50 * (onoise_spectrum / inoise_spectrum)^2)
* the quietest 8 MHz channel in the band, in uV rms at the differential output
let channel_noise_uv = 1e6 * sqrt(8e6) * vecmin(density)
print channel_noise_uv
.endc
.end
