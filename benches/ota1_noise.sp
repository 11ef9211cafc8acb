* ota1_noise: ota1 input-referred noise density in the first integrator network, for the model
* junrot.parameters runs this deck in a folder that holds circuit.sp (models and cells) and speed.sp
* (the bias level), and reads ota1_noise.txt.
.include circuit.sp
.include ota1_network.sp
.include speed.sp

.control
set num_threads=1

* converged state from the servo; the summing nodes are grounded for AC as in ota1_dc
alter vrstoff dc=-1.2
op
let cmc_now = v(cmc)
echo "cmc_op = $&cmc_now"

* density from 10 mHz to 10 MHz, then the band of the noise row as ngspice integrates it
noise v(outp,outn) vprobe dec 10 0.01 10meg
setplot noise1
wrdata ota1_noise.txt inoise_spectrum
noise v(outp,outn) vprobe dec 20 0.1 18.75
setplot noise4
let band_now = inoise_total
echo "band_vrms = $&band_now"
.endc
.end
