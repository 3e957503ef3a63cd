khn_biquad datasheet response: LP, BP and HP gain against frequency
* Writes gains.data in the run folder: a header line of names, then frequency in Hz and the LP,
* BP and HP gains in dB, 20*log10(|I_out/Isig|), 100 points a decade from 1 kHz to 10 MHz.
* Prints bp_peak_khz and bp_peak_db, the largest BP sample on that grid.
.include ../fixture.spice
vdd VDD 0 {vdd}
ven en_drv 0 {vdd}
isig 0 IN dc 0 ac 1
.control
ac dec 100 1k 10meg
let lp_db = db(i(vilp))
let bp_db = db(i(vibp))
let hp_db = db(i(vihp))
* data file
set wr_singlescale
set wr_vecnames
wrdata gains.data lp_db bp_db hp_db
* BP peak
* a measure "when bp_db = its maximum" can miss the sample it is equal to
let bp_peak_db = vecmax(bp_db)
let bp_peak_khz = vecmax((bp_db ge bp_peak_db) * real(frequency)) / 1e3
echo "bp_peak_khz = $&bp_peak_khz"
echo "bp_peak_db = $&bp_peak_db"
.endc
.end
