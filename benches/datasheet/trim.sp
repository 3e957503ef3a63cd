khn_biquad datasheet trim: BP centre frequency at each trim code
* The fixture holds TRIM2..0 at code 100 through vtrim2..vtrim0; each pass of the loop sets the
* three sources to one code (a 1 at VDD) and runs the ac response.
* Prints f0_code0_khz to f0_code7_khz (code = 4*TRIM2 + 2*TRIM1 + TRIM0): the BP peak, its largest
* sample refined by a parabola through it and its neighbours (log f axis), as the ac bench does.
.include ../fixture.spice
vdd VDD 0 {vdd}
ven en_drv 0 {vdd}
isig 0 IN dc 0 ac 1
.control
let vsup_value = @vdd[dc]
set vsup = "$&vsup_value"
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      * code on the trim sources
      let code_value = 4 * $bit2 + 2 * $bit1 + $bit0
      set code = "$&code_value"
      let v2 = $bit2 * $vsup
      let v1 = $bit1 * $vsup
      let v0 = $bit0 * $vsup
      alter vtrim2 dc = $&v2
      alter vtrim1 dc = $&v1
      alter vtrim0 dc = $&v0
      ac dec 200 100k 3meg
      * BP peak
      let bpdb = db(i(vibp))
      let fr = real(frequency)
      let n = length(bpdb)
      let imax = 0
      let k = 1
      while k < n
        if bpdb[k] > bpdb[imax]
          let imax = k
        end
        let k = k + 1
      end
      if imax < 1
        let imax = 1
      end
      if imax > n - 2
        let imax = n - 2
      end
      let ya = bpdb[imax - 1]
      let yb = bpdb[imax]
      let yc = bpdb[imax + 1]
      let xa = log10(fr[imax - 1])
      let xb = log10(fr[imax])
      let xc = log10(fr[imax + 1])
      let dx = 0.5 * (xc - xa) / 2 * (ya - yc) / (ya - 2 * yb + yc)
      let f0_khz = 10 ^ (xb + dx) / 1e3
      echo "f0_code{$code}_khz = $&f0_khz"
    end
  end
end
.endc
.end
