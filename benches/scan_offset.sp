* scan sampler offset at every setting of its offset DAC, at the CTLE's output common mode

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

* DEMUX LOADS
Cpin_q q 0 1.7f
Cpin_qb qb 0 1.7f
Cw_q q 0 10f $ wire estimate
Cw_qb qb 0 10f $ wire estimate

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

set min_step = 1000
set max_step = -1000
set reversals = 0
set decisions = 0
let resolution = 0.00025
let plus_steps = vector(64)*0

* Each trial starts from the operating point and takes its decision on the second clock edge,
* after one decision at -400 mV. The operating point alone leaves the SR latch at mid-rail, and
* that start state moved thresholds by up to 1.5 mV at fast.
foreach sign 0 1
  let same_steps = vector(6)*0
  let same_known = vector(6)*0
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    let bit5 = floor($code/32)
    let rest = $code - 32*bit5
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
    let levelsign = $sign*$vsup
    alter voff0 dc = $&level0
    alter voff1 dc = $&level1
    alter voff2 dc = $&level2
    alter voff3 dc = $&level3
    alter voff4 dc = $&level4
    alter voff5 dc = $&level5
    alter voffsign dc = $&levelsign

* SEARCH WINDOW
* The step to a code is predicted from the last step on this sign that changed the same number of
* low bits, or else from the positive sign's step at the same code. A window of +-0.5 mV about the
* prediction holds four 0.25 mV bins. The first code of each carry on the positive sign has no
* prediction and gets the window -1 to +7 mV from the last threshold. Code 0 is searched over the
* full range on the positive sign and about the positive sign's threshold on the negative one.
    let direction = 1 - 2*$sign
    let zeros = 0
    let low_sure = 0
    let high_sure = 0
    if $code eq 0
      if $sign eq 0
        let low = -0.3
        let high = 0.3
        let low_sure = 1
        let high_sure = 1
      else
        let low = $zero_threshold - 0.0005
        let high = $zero_threshold + 0.0005
      end
    else
      let quotient = $code
      while quotient - 2*floor(quotient/2) eq 0
        let quotient = quotient/2
        let zeros = zeros + 1
      end
      set zeros = "$&zeros"
      let predicted = 0
      let guessed = 1
      if same_known[$zeros]
        let predicted = same_steps[$zeros]
      else
        if $sign gt 0
          let predicted = -plus_steps[$code]
        else
          let guessed = 0
        end
      end
      if guessed
        let low = $previous + predicted - 0.0005
        let high = $previous + predicted + 0.0005
      else
        let low = $previous + 0.003*direction - 0.004
        let high = $previous + 0.003*direction + 0.004
      end
    end

* BISECTION
* The window's own ends are not decided. When the bins shrink onto an end, a trial at that end
* confirms it, or the window moves past it at twice its width, up to the full range of +-300 mV.
* A threshold outside the first window costs only decisions.
    let width = high - low
    let searching = 1
    while searching
      let kind = 0
      if high - low gt 1.01*resolution
        let probe = (low + high)/2
      else
        if low_sure
          if high_sure
            let searching = 0
          else
            let probe = high
            let kind = 2
          end
        else
          let probe = low
          let kind = 1
        end
      end
      if searching
        let plus = probe/2
        let minus = -probe/2
        set trial = "$&kind"
        alter @vinp[pwl] = [ 0 -0.2 1.0e-9 -0.2 1.1e-9 $&plus ]
        alter @vinn[pwl] = [ 0 0.2 1.0e-9 0.2 1.1e-9 $&minus ]
        tran 10p 2.4n
        let qv = v(q)
        let decision = qv[length(qv) - 1] gt $vsup/2
        set decided = "$&decision"
        destroy all
        let count = $decisions + 1
        set decisions = "$&count"
        if $trial eq 0
          if $decided
            let high = probe
            let high_sure = 1
          else
            let low = probe
            let low_sure = 1
          end
        end
        if $trial eq 1
          let low_sure = 1
          if $decided
            let width = 2*width
            let high = low
            let low = high - width
            if low le -0.3
              let low = -0.3
            else
              let low_sure = 0
            end
          end
        end
        if $trial eq 2
          let high_sure = 1
          if $decided eq 0
            let width = 2*width
            let low = high
            let high = low + width
            if high ge 0.3
              let high = 0.3
            else
              let high_sure = 0
            end
          end
        end
      end
    end

    let threshold = (low + high)/2
    set threshold = "$&threshold"
    let threshold_mv = 1000*threshold
    set label = "p$code"
    if $sign gt 0
      set label = "m$code"
    end
    if $code eq 0
      if $sign eq 0
        set label = "0"
        set zero_threshold = $threshold
      end
    end
    set unit = "_mv"
    echo "scan_offset_$label$unit = $&threshold_mv"

* step from the code below, in the direction of the sign
    if $code gt 0
      let change = threshold - $previous
      let same_steps[$zeros] = change
      let same_known[$zeros] = 1
      if $sign eq 0
        let plus_steps[$code] = change
      end
      let step = 1000*direction*change
      let smaller = step lt $min_step
      if smaller
        set min_step = "$&step"
      end
      let larger = step gt $max_step
      if larger
        set max_step = "$&step"
      end
      let reversed = step le 0
      if reversed
        let count = $reversals + 1
        set reversals = "$&count"
      end
    end
    set previous = $threshold
  end
end

echo "scan_dac_min_step_mv = $min_step"
echo "scan_dac_max_step_mv = $max_step"
echo "scan_dac_nonmonotonic_steps = $reversals"
echo "scan_offset_decisions = $decisions"
.endc
.end
