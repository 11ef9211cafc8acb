* ota1_ramp: ota1 output against input along the slow ramp of ota1_dc, for the model's gain curve
* junrot.parameters runs this deck in a folder that holds circuit.sp (models and cells) and speed.sp
* (the bias level), and reads ota1_ramp.txt.
.include circuit.sp
.include ota1_network.sp
.include speed.sp

.control
set num_threads=1

* converged state from the servo
alter vrstoff dc=-1.2
op
let cmc_now = v(cmc)
let tclk_now = v(tclk)
echo "cmc_op = $&cmc_now"
echo "tclk = $&tclk_now"
set tclk = $&tclk_now

* clocked transient with the servo open, to the end of the rising ramp
alter rservop = 1e16
alter rservon = 1e16
alter rservoc = 1e16
alter racp = 1e16
alter racn = 1e16
alter vrstoff dc=0
let tstop = 41*$tclk
let tstep = $tclk/16
let tmax = $tclk/20
save outp outn sump sumn cmc
tran $&tstep $&tstop 0 $&tmax
linearize v(outp) v(outn) v(sump) v(sumn) v(cmc)
wrdata ota1_ramp.txt v(outp) v(outn) v(sump) v(sumn) v(cmc)
.endc
.end
