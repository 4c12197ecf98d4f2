* gain change from small signal to the large tone, either way
let compression_db = abs(tone_gain_db - $small_signal_db)
