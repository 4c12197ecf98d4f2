* gain of the tone from its Fourier fundamental
* Takes tone_out (the differential output over a window of whole periods on
* a uniform grid, from linearize) and tone_source (half the differential
* source amplitude), and leaves tone_gain_db.
let tone_phase = 2 * 3.14159265358979 * 5.2e9 * time
let tone_cos = mean(tone_out * cos(tone_phase))
let tone_sin = mean(tone_out * sin(tone_phase))
let tone_amplitude = 2 * sqrt(tone_cos^2 + tone_sin^2)
let tone_gain_db = db(tone_amplitude / $tone_source)
