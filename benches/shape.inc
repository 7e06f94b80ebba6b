* =============================================================================
* shape.inc : departure of a response from Butterworth at its own corner
* =============================================================================
* Commands for inside a control block. gain (dB) and freq (Hz) hold a sweep
* that ends at the top of the band, and const.fc_run the measured -3 dB
* corner. shape_db is the largest departure of gain, normalised to its last
* point, from a fourth-order Butterworth high-pass at fc_run.

let points   = length(gain)
let ratio    = freq / const.fc_run
let ideal    = 10 * log10(ratio^8 / (1 + ratio^8))
let shape    = gain - gain[points - 1] - ideal
let shape_db = vecmax(abs(shape))
