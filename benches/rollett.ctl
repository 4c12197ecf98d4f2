* Rollett K and the magnitude of delta over the sweep
* Takes s11, s21, s12 and s22 over frequency and leaves k_mode, the least K,
* and delta_mode, the greatest magnitude of delta.
let delta = s11 * s22 - s12 * s21
let rollett = (1 - mag(s11)^2 - mag(s22)^2 + mag(delta)^2) / (2 * mag(s12 * s21))
let k_mode = vecmin(rollett)
let delta_mode = vecmax(mag(delta))
