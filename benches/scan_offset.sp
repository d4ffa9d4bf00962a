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

* Each trial starts from the operating point and takes its decision on the second clock edge,
* after one decision at -400 mV. The operating point alone leaves the SR latch at mid-rail, and
* that start state moved thresholds by up to 1.5 mV at fast. Codes run up from 0 on each sign, so
* each search but the first starts in a narrow window next to the last threshold.
foreach sign 0 1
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

* narrow search from the last threshold, 8 mV in the direction of the sign in 0.25 mV steps
    let outside = 1
    let later = $code gt 0
    if later
      let direction = 1 - 2*$sign
      let low0 = $previous + 0.003*direction - 0.004
      let high0 = $previous + 0.003*direction + 0.004
      set low0 = "$&low0"
      set high0 = "$&high0"
      set low = $low0
      set high = $high0
      repeat 5
        let middle = ($low + $high)/2
        set middle = "$&middle"
        let plus = $middle/2
        let minus = -$middle/2
        alter @vinp[pwl] = [ 0 -0.2 1.0e-9 -0.2 1.1e-9 $&plus ]
        alter @vinn[pwl] = [ 0 0.2 1.0e-9 0.2 1.1e-9 $&minus ]
        tran 10p 2.4n
        let qv = v(q)
        let decision = qv[length(qv) - 1] gt $vsup/2
        if decision
          set high = $middle
        else
          set low = $middle
        end
        destroy all
      end
      let outside = ($low eq $low0) or ($high eq $high0)
    end

* full search over +-300 mV in 0.15 mV steps at code 0 and when the narrow one missed
    if outside
      set low0 = -0.3
      set high0 = 0.3
      set low = $low0
      set high = $high0
      repeat 12
        let middle = ($low + $high)/2
        set middle = "$&middle"
        let plus = $middle/2
        let minus = -$middle/2
        alter @vinp[pwl] = [ 0 -0.2 1.0e-9 -0.2 1.1e-9 $&plus ]
        alter @vinn[pwl] = [ 0 0.2 1.0e-9 0.2 1.1e-9 $&minus ]
        tran 10p 2.4n
        let qv = v(q)
        let decision = qv[length(qv) - 1] gt $vsup/2
        if decision
          set high = $middle
        else
          set low = $middle
        end
        destroy all
      end
    end

    let threshold = ($low + $high)/2
    set threshold = "$&threshold"
    let threshold_mv = 1000*threshold
    set label = "p$code"
    if $sign gt 0
      set label = "m$code"
    end
    if $code eq 0
      if $sign eq 0
        set label = "0"
      end
    end
    set unit = "_mv"
    echo "scan_offset_$label$unit = $&threshold_mv"

* step from the code below, in the direction of the sign
    if $code gt 0
      let step = 1000*(1 - 2*$sign)*(threshold - $previous)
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
.endc
.end
