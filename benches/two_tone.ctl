* third-order intercept from a two-tone window
* Takes two_tone_out (the differential output over exactly 200 ns on a
* uniform grid, from linearize) and two_tone_source (peak source voltage of
* each tone on each side), and leaves the fundamentals, the products and the
* intercept referred to the available power of one tone.
let two_tone_angle = 2 * 3.14159265358979 * time

* amplitude at each frequency of interest
let two_tone_fund_low = 2 * sqrt(mean(two_tone_out * cos(5.195e9 * two_tone_angle))^2 + mean(two_tone_out * sin(5.195e9 * two_tone_angle))^2)
let two_tone_fund_high = 2 * sqrt(mean(two_tone_out * cos(5.205e9 * two_tone_angle))^2 + mean(two_tone_out * sin(5.205e9 * two_tone_angle))^2)
let two_tone_im3_low = 2 * sqrt(mean(two_tone_out * cos(5.185e9 * two_tone_angle))^2 + mean(two_tone_out * sin(5.185e9 * two_tone_angle))^2)
let two_tone_im3_high = 2 * sqrt(mean(two_tone_out * cos(5.215e9 * two_tone_angle))^2 + mean(two_tone_out * sin(5.215e9 * two_tone_angle))^2)

* levels against the fundamentals' mean, and the intercepts
let two_tone_fund_db = db((two_tone_fund_low + two_tone_fund_high) / 2)
let two_tone_tone_dbm = 10 * log10((2 * two_tone_source)^2 / 0.8)
let im3_low_dbc = db(two_tone_im3_low) - two_tone_fund_db
let im3_high_dbc = db(two_tone_im3_high) - two_tone_fund_db
let iip3_low_dbm = two_tone_tone_dbm - im3_low_dbc / 2
let iip3_high_dbm = two_tone_tone_dbm - im3_high_dbc / 2
let iip3_two_tone_dbm = min(iip3_low_dbm, iip3_high_dbm)
