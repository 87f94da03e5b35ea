* ota_noise: input-referred noise of the ota with its bias cell

* ----------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------
Vdd     vdd    0      {vdd}
Vcm     vcm    0      {vdd / 2}
Ibias   vdd    ibias  1u
Xbias   ibias  vbn    vcn  vbp  vcp  vtail  vrefb  vcmi  vdd  0  bias

* Phases held static: the CMFB capacitors on their sampling side
Vphi1   phi1   0      {vdd}
Vphi2   phi2   0      0

* ----------------------------------------------------------------------
* Inputs at VCMI
* ----------------------------------------------------------------------
Vd      vd     0      dc 0 ac 1
Einp    inp    vcmi   vd 0 0.5
Einn    inn    vcmi   vd 0 -0.5

Xota    inp inn outp outn vcm phi1 phi2 vbn vcn vbp vcp vtail vcn vdd 0 ota

* ----------------------------------------------------------------------
* DC path of CMC
* ----------------------------------------------------------------------
* CMC, inside the cell, has no DC path while PHI2 is low. rshunt puts
* 1 Tohm from every node to ground so that the operating point exists;
* the leakage of the open CMFB switches then leaves CMC well above VBP,
* near which the switched-capacitor loop holds it, and the PMOS output
* sources carry almost none of the output current. Two equal bench currents,
* set by the output common mode only, carry it and hold the output
* common mode at VCM; they carry no differential signal and no noise,
* so the noise of the output sources is left out of the figures.
.option rshunt=1e12
Gcmp    outp   0      value = {1e-2 * ((v(outp) + v(outn)) / 2 - v(vcm))}
Gcmn    outn   0      value = {1e-2 * ((v(outp) + v(outn)) / 2 - v(vcm))}

* ----------------------------------------------------------------------
* Noise
* ----------------------------------------------------------------------
* ngspice 45 refuses a noise analysis under KLU, which signoff/dsm2.toml
* sets for every bench, so this deck selects the sparse solver again.
.option sparse
.noise v(outp, outn) Vd dec 50 10 10k

.control
* operating point
op
let tail_ua = @n.xota.xmt.nsg13_lv_pmos[ids] * 1e6
let gm1_us = @n.xota.xm1.nsg13_lv_pmos[gm] * 1e6
let vcmo_v = (v(outp) + v(outn)) / 2
let cmc_v = v(xota.cmc)
print tail_ua gm1_us vcmo_v cmc_v
run
* densities
setplot noise1
let freq = frequency
let density = inoise_spectrum
let count = length(density)
let density_nv = density[count - 1] * 1e9
let density_10hz_nv = density[0] * 1e9
* flicker corner, log grid
let target = sqrt(2) * density[count - 1]
let corner_hz = -1
let k = 1
while k < count
  if density[k] <= target
    if corner_hz < 0
      let x0 = log10(real(freq[k - 1]))
      let x1 = log10(real(freq[k]))
      let y0 = log10(density[k - 1])
      let y1 = log10(density[k])
      let corner_hz = 10 ^ (x0 + (x1 - x0) * (log10(target) - y0) / (y1 - y0))
    end
  end
  let k = k + 1
end
print density_nv density_10hz_nv corner_hz
* integral, 10 Hz to 10 kHz
setplot noise2
let noise_uv = inoise_total * 1e6
print noise_uv
.endc

.end
