* the worse of the differential and common modes
let k_min = min($k_mode1, $k_mode2)
let delta_max = max($delta_mode1, $delta_mode2)
