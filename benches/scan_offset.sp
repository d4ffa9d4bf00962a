* scan sampler input-referred offset against the offset DAC code

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias vdd vdd vdd ibn vdd vss bias

* INPUTS
* differential level set by the search below, 1.2 V common mode
Vinp sp 0 dc 1.2
Vinn sn 0 dc 1.2
XRinp sp inp sky130_fd_pr__res_generic_po w=1 l=14.5
XRinn sn inn sky130_fd_pr__res_generic_po w=1 l=14.5
Cw_inp inp 0 40f $ CTLE output wire estimate
Cw_inn inn 0 40f $ CTLE output wire estimate

* OFFSET CODE
Voff0 off0 0 dc 0
Voff1 off1 0 dc 0
Voff2 off2 0 dc 0
Voff3 off3 0 dc 0
Voff4 off4 0 dc 0
Voff5 off5 0 dc 0
Voffsign offsign 0 dc 0

* CLOCK
Vck ck0 0 pulse(0 {vdd} 0.4n 50p 50p 750p 1.6n)
Xck1 ck0 vss vss vdd vdd ckb sky130_fd_sc_hd__inv_2
Xck2 ckb vss vss vdd vdd clk sky130_fd_sc_hd__inv_8
Cw_clk clk 0 10f $ clock wire estimate

* DEVICE UNDER TEST
Xdut inp inn clk off0 off1 off2 off3 off4 off5 offsign q qb ibn vdd vss scan_sampler

* DEMUX LOADS
Cpin_q q 0 1.7f
Cpin_qb qb 0 1.7f
Cw_q q 0 10f $ wire estimate
Cw_qb qb 0 10f $ wire estimate

.control
op
let supply = v(vdd)
set vsup = "$&supply"
destroy all

* one decision a trial, from a fresh operating point, so no earlier decision biases it
foreach code 0 16 -16 32 -32 63 -63
  let magnitude = abs($code)
  let bit5 = floor(magnitude/32)
  let rest = magnitude - 32*bit5
  let bit4 = floor(rest/16)
  let rest = rest - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  let negative = $code lt 0
  let level0 = bit0*$vsup
  let level1 = bit1*$vsup
  let level2 = bit2*$vsup
  let level3 = bit3*$vsup
  let level4 = bit4*$vsup
  let level5 = bit5*$vsup
  let levelsign = negative*$vsup
  alter voff0 dc = $&level0
  alter voff1 dc = $&level1
  alter voff2 dc = $&level2
  alter voff3 dc = $&level3
  alter voff4 dc = $&level4
  alter voff5 dc = $&level5
  alter voffsign dc = $&levelsign
  set label = "$&magnitude"
  if negative
    set label = "m$label"
  end
  if $code > 0
    set label = "p$label"
  end

* bisection on the differential input, 0.3 mV resolution over +-300 mV
  set low = -0.3
  set high = 0.3
  let step = 0
  set count = 0
  repeat 11
    let middle = ($low + $high)/2
    set middle = "$&middle"
    let plus = 1.2 + $middle/2
    let minus = 1.2 - $middle/2
    alter vinp dc = $&plus
    alter vinn dc = $&minus
    tran 10p 1.1n
    let qv = v(q)
    let decision = qv[length(qv) - 1] gt $vsup/2
    if decision
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let threshold_mv = 1000*($low + $high)/2
  set unit = "_mv"
  echo "scan_offset_$label$unit = $&threshold_mv"
end
.endc
.end
