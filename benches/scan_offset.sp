* scan sampler offset DAC, gate voltage at DC for every code and thresholds at ten codes, at the CTLE's output common mode

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUTS
* -400 mV for the first decision, so the SR latch starts every trial low, then the level that the
* search below sets, about the common mode that the CTLE gives
Vcm cm 0 1.2
Vinp sp cm PWL(0 -0.2 1.0n -0.2 1.1n 0)
Vinn sn cm PWL(0 0.2 1.0n 0.2 1.1n 0)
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
Vck ck0 0 pulse(0 {vdd} 0.1n 50p 50p 750p 1.6n)
Xck1 ck0 vss vss vdd vdd ckb sky130_fd_sc_hd__inv_2
Xck2 ckb vss vss vdd vdd clk sky130_fd_sc_hd__inv_8
Cw_clk clk 0 10f $ clock wire estimate

* DEVICE UNDER TEST
Xdut inp inn clk off0 off1 off2 off3 off4 off5 offsign q qb ibn_scan vdd vss scan_sampler

* DEMUX
* As in the lane, q drives the scan demux through 10 fF of wire and qb is left open. The demux
* shifts on the opposite phase, and ck_div4 runs at a quarter of the rate.
Cw_q q 0 10f $ wire estimate, sampler to demux
Xck3 ck0 vss vss vdd vdd ck_fast sky130_fd_sc_hd__inv_2
Cw_ck_fast ck_fast 0 20f $ wire estimate, as ck_scap
Vdiv div0 0 pulse(0 {vdd} 1.7n 50p 50p 3.15n 6.4n)
Xdiv div0 vss vss vdd vdd ck_div4 sky130_fd_sc_hd__inv_2
Cw_ck_div4 ck_div4 0 100f $ wire estimate
Xdm q ck_fast ck_div4 scan0 scan1 scan2 scan3 vdd vss demux

* BIAS AND COMMON MODE
* The DAC takes its current from the bias block's scan output as in the lane. Termination and
* CTLE at peaking code 0 with their inputs idle give the common mode.
Xterm rxp rxn vcm vss vss vss vdd vss termination
Xbias ibn_ctle ibn_la ibn_dco ibn_scan vdd vss bias
XMload_la ibn_la ibn_la vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ stands for the limiting amplifier's mirror
XMload_dco ibn_dco ibn_dco vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ stands for the DCO's mirror
Xctle rxp rxn eqp eqn vss vss vss ibn_ctle vdd vss ctle

.control
op
let supply = v(vdd)
set vsup = "$&supply"
let common = (v(eqp) + v(eqn))/2
echo "common_mode_v = $&common"
alter vcm dc = $&common
destroy all

* Signed code c sits at index c + 63 of every vector below.
let gate = vector(127)*0
let threshold = vector(127)*0
let checked = vector(127)*0

* GATE VOLTAGE AT DC
* The offset pair's gate difference (gb - ga) at every code, from operating points alone
let index = 0
while index lt 127
  let magnitude = abs(index - 63)
  let negative = index lt 63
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
  op
  let difference = v(xdut.gb) - v(xdut.ga)
  set difference = "$&difference"
  destroy all
  set position = "$&index"
  let gate[$position] = $difference
  let index = index + 1
end

* THRESHOLDS
* Seven anchor codes and three check codes are bisected to 0.25 mV. Each search starts from a window
* about the threshold that the gate voltage predicts. An end of the window is tried first, and the
* window moves past that end at twice its width until the threshold lies inside, up to +-800 mV.
set decisions = 0
set failed = 0
let gain = 0.4
foreach code 0 21 42 63 -21 -42 -63 32 -32 11
  let magnitude = abs($code)
  let negative = $code lt 0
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

  let position = $code + 63
  set position = "$&position"
  let predicted = threshold[63] + gain*(gate[$position] - gate[63])
  let width = 0.003 + 0.05*abs(predicted - threshold[63])
  if abs($code) eq 32 or $code eq 11
    let segment = floor(($code + 63)/21)
    let first = 21*segment
    let last = first + 21
    set first = "$&first"
    set last = "$&last"
    let share = (gate[$position] - gate[$first])/(gate[$last] - gate[$first])
    let predicted = threshold[$first] + share*(threshold[$last] - threshold[$first])
    let width = 0.002
  end
  let low = predicted - width
  let high = predicted + width
  let low_sure = 0
  let high_sure = 0
  let searching = 1
  while searching
    let kind = 0
    let probe = (low + high)/2
    if low_sure eq 0
      let kind = 1
      let probe = low
    else
      if high_sure eq 0
        let kind = 2
        let probe = high
      else
        if high - low le 0.00025
          let searching = 0
        end
      end
    end
    if searching
      let plus = probe/2
      let minus = -probe/2
      set trial = "$&kind"
      alter @vinp[pwl] = [ 0 -0.2 1.0e-9 -0.2 1.1e-9 $&plus ]
      alter @vinn[pwl] = [ 0 0.2 1.0e-9 0.2 1.1e-9 $&minus ]
      tran 10p 2.2n
      let qv = v(q)
      let decision = qv[length(qv) - 1] gt $vsup/2
      set decided = "$&decision"
      destroy all
      let count = $decisions + 1
      set decisions = "$&count"
      if $trial eq 0
        if $decided
          let high = probe
        else
          let low = probe
        end
      end
      if $trial eq 1
        if $decided
          let high = low
          let high_sure = 1
          let low = low - 2*width
          let width = 2*width
        else
          let low_sure = 1
        end
      end
      if $trial eq 2
        if $decided
          let high_sure = 1
        else
          let low = high
          let low_sure = 1
          let high = high + 2*width
          let width = 2*width
        end
      end
      if (low lt -0.8) or (high gt 0.8)
        let searching = 0
        set failed = 1
      end
    end
  end

  let found = (low + high)/2
  if abs($code) eq 21 or abs($code) eq 42 or abs($code) eq 63 or $code eq 0
    let threshold[$position] = found
  else
    let checked[$position] = found
  end
  if $code ne 0
    let gain = (found - threshold[63])/(gate[$position] - gate[63])
  end
end

* ALL CODES
* Between anchors the threshold is taken as linear in the gate voltage. The unit cells make the
* DAC's own steps equal, so the threshold between anchors follows the offset pair alone.
let index = 0
while index lt 127
  let segment = min(floor(index/21), 5)
  let first = 21*segment
  let last = first + 21
  set position = "$&index"
  set first = "$&first"
  set last = "$&last"
  let share = (gate[$position] - gate[$first])/(gate[$last] - gate[$first])
  let threshold[$position] = threshold[$first] + share*(threshold[$last] - threshold[$first])
  let index = index + 1
end

let check_error = max(max(abs(checked[95] - threshold[95]), abs(checked[31] - threshold[31])), abs(checked[74] - threshold[74]))
let steps = threshold[1,126] - threshold[0,125]
let lsb = (threshold[126] - threshold[0])/126
let dnl = steps/lsb - 1
let dnl_worst = vecmax(abs(dnl))
let reversals = 126*mean(steps le 0)
let gate_steps = gate[1,126] - gate[0,125]
let gate_dnl = vecmax(abs(gate_steps/((gate[126] - gate[0])/126) - 1))

if $failed
  echo "scan_offset_search_failed = 1"
else
  let index = 0
  while index lt 127
    let code = index - 63
    set position = "$&index"
    let threshold_mv = 1000*threshold[$position]
    set label = "0"
    if code gt 0
      let magnitude = code
      set label = "p$&magnitude"
    end
    if code lt 0
      let magnitude = -code
      set label = "m$&magnitude"
    end
    set unit = "_mv"
    echo "scan_offset_$label$unit = $&threshold_mv"
    let index = index + 1
  end
  let plus_mv = 1000*(threshold[126] - threshold[63])
  let minus_mv = 1000*(threshold[0] - threshold[63])
  let lsb_mv = 1000*lsb
  let min_step_mv = 1000*vecmin(steps)
  let max_step_mv = 1000*vecmax(steps)
  let check_error_mv = 1000*check_error
  let gate_plus_mv = 1000*gate[126]
  let gate_minus_mv = 1000*gate[0]
  echo "scan_dac_plus_mv = $&plus_mv"
  echo "scan_dac_minus_mv = $&minus_mv"
  echo "scan_dac_lsb_mv = $&lsb_mv"
  echo "scan_dac_dnl_lsb = $&dnl_worst"
  echo "scan_dac_min_step_mv = $&min_step_mv"
  echo "scan_dac_max_step_mv = $&max_step_mv"
  echo "scan_dac_nonmonotonic_steps = $&reversals"
  echo "scan_dac_check_error_mv = $&check_error_mv"
  echo "scan_dac_gate_plus_mv = $&gate_plus_mv"
  echo "scan_dac_gate_minus_mv = $&gate_minus_mv"
  echo "scan_dac_gate_dnl_lsb = $&gate_dnl"
end
echo "scan_offset_decisions = $decisions"
.endc
.end
