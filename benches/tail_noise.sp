* Tail current noise at 1 MHz from the bias block, with its contributors

* SUPPLY AND REFERENCE
Vdd vdd 0 dc {vdd} ac 1
Ven en 0 {vdd}
* bench PMOS source for iref, a 50 uA sink pulls its reference from a PMOS diode on vdd
Isink iref_diode 0 50u
XMref iref_diode iref_diode vdd vdd sg13_lv_pmos w=4u l=2u
XMsrc iref iref_diode vdd vdd sg13_lv_pmos w=4u l=2u
Xbias iref en tail_gate bias_in bias_out bias_loop bias_pd vdd 0 bias

* TAIL COPY
* the core's tail at the macro's mean drain level, its current read through a 0 V source
XMtail drain tail_gate 0 0 sg13_lv_nmos w=160u l=0.26u ng=32
Vdrain drain 0 0.4
Hsense sense 0 Vdrain 1

.control
noise v(sense) Vdd dec 1 1meg 1meg 1
setplot noise1

* total and main contributors in pA/sqrt(Hz), resistors included
let total = onoise_spectrum * 1e12
let tail = onoise_n.xmtail.nsg13_lv_nmos * 1e12
let filter_r = onoise_n.xbias.xr1.nr1 * 1e12
let isolation_r = onoise_n.xbias.xr2.nr1 * 1e12
let replica = onoise_n.xbias.xm13.nsg13_lv_nmos * 1e12
let branch = onoise_n.xbias.xm8.nsg13_lv_pmos * 1e12
let reference = onoise_n.xbias.xm3.nsg13_lv_nmos * 1e12
echo "tail_noise_pa = $&total"
echo "tail_noise_tail_pa = $&tail"
echo "tail_noise_filter_r_pa = $&filter_r"
echo "tail_noise_isolation_r_pa = $&isolation_r"
echo "tail_noise_replica_pa = $&replica"
echo "tail_noise_branch_pa = $&branch"
echo "tail_noise_reference_pa = $&reference"
.endc
.end
