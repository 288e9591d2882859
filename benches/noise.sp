col_slice noise of the CDS sample with a dark 3T pixel
* ==================================================================
* noise.sp  Column slice transient noise, SKY130
* ==================================================================

* bedcol.noise runs this deck under signoff. It places the models and
* the slice, with a series source in every switch and a shunt source
* across every amplifier device, ahead of this text, and writes the
* bias edge's sources into noise_sources.spice.

.include pixel3t.spice
.include bias.spice
.include noise_sources.spice

* ------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------

* ibias_ua and vref_v follow [bias] of configs/sky130.toml.
.param vdd      = 1.2
.param vpix     = 1.8
.param vrst     = {vpix - 0.3}
.param vref_v   = 0.60
.param ibias_ua = 0.10

* ------------------------------------------------------------------
* Supplies and loads
* ------------------------------------------------------------------

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Vpix  vpix 0 {vpix}
Vrst  vrst 0 {vrst}
Vref  vref 0 {vref_v}
Cout  out  0 500f
Ccol  col  0 500f

* ------------------------------------------------------------------
* Pixel
* ------------------------------------------------------------------

* The pixel is dark and noiseless. It is reset early in every phi2, as
* in the step bench, so the column makes no CDS step.
Xpixel  col_pixel light vpix vrst rst_pix sel_pix vss pixel3t photo=0
Vcolumn col_pixel col 0
Vsel    sel_pix 0 {vpix}
Vlight  light 0 0
Vreset  rst_pix 0 PWL(0 0  10n 0  11n {vpix}  480n {vpix}  481n 0  495n 0  496n {vpix}  1011n {vpix}) r=11n

* ------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------

* The timing of every period is that of the step bench. The run starts
* inside phi1, so the operating point is the auto-zero state.
Vphi1  phi1_in  0 PULSE({vdd} 0 469n 1n 1n 530n 1u)
Vphi1e phi1e_in 0 PULSE({vdd} 0 464n 1n 1n 535n 1u)
Vphi2  phi2_in  0 PULSE(0 {vdd} 480n 1n 1n 508n 1u)

* complements
Ephi1b  phi1_b_in  0 vdd phi1_in  1
Ephi1eb phi1e_b_in 0 vdd phi1e_in 1
Ephi2b  phi2_b_in  0 vdd phi2_in  1

Xbphi1   phi1_in    phi1    vdd vss phase_buffer
Xbphi1b  phi1_b_in  phi1_b  vdd vss phase_buffer
Xbphi1e  phi1e_in   phi1e   vdd vss phase_buffer
Xbphi1eb phi1e_b_in phi1e_b vdd vss phase_buffer
Xbphi2   phi2_in    phi2    vdd vss phase_buffer
Xbphi2b  phi2_b_in  phi2_b  vdd vss phase_buffer
Xbrst    phi1_in    rst     vdd vss phase_buffer
Xbrstb   phi1_b_in  rst_b   vdd vss phase_buffer

* ------------------------------------------------------------------
* Slice
* ------------------------------------------------------------------

Xdut col out vref vbp vbn vcp vcn phi1 phi1_b phi1e phi1e_b phi2 phi2_b rst rst_b vdd vss col_slice

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------

* Three periods let the bias lines settle; the output is read at the end
* of phi2 in each of the next 100, with the column at the end of phi1
* and of phi2 beside it.
* The floating gates and x keep each step's Newton error as charge. At
* the default reltol the output of a noiseless run jumped between two
* levels 0.55 mV apart from period to period, 134 uV rms at the input;
* at 1e-5 it scattered by 6 uV.
.options reltol=1e-5

.control
tran 0.2n 103u 0 10n
let k = 0
while k < 100
  let at_signal = 3.469e-6 + k * 1e-6
  let at_read   = 3.989e-6 + k * 1e-6
  meas tran out_read   find v(out) at = $&at_read
  meas tran col_signal find v(col) at = $&at_signal
  meas tran col_reset  find v(col) at = $&at_read
  echo "$&out_read $&col_signal $&col_reset" >> noise_samples.txt
  let k = k + 1
end
quit
.endc

.end
