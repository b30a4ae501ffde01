soaquad decoder in d_cosim: quad code on ctl0..ctl47 and clock-to-ctl delay

* The supply vdd comes from signoff at each corner: a .param vdd here would follow
* signoff's header and override it.
.option noinit
.include $ROOT/benches/decoder_cosim.inc

* supply level for the thresholds in .control
vref vdd_ref 0 {vdd}

* clock, rising edges at 5 ns + n x 10 ns
vclk clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_source clk 50 ; source impedance

* reset released on the falling edge at 20 ns
vrst rst_n_source 0 pwl(0 0 20n 0 20.05n {vdd})
rrst rst_n_source rst_n 50 ; source impedance

* data on falling edges: 0x00, 0x7F, 0x80, 0xFF, 0x01, 0x20, 0x5A, 0xA5, 0xC3, 0xE0, sampled from 25 ns on
vd0 d0_source 0 pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 70n {vdd} 70.05n 0 90n 0 90.05n {vdd} 110n {vdd} 110.05n 0)
rd0 d0_source d0 50 ; source impedance
vd1 d1_source 0 pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 80n 0 80.05n {vdd} 90n {vdd} 90.05n 0 100n 0 100.05n {vdd} 110n {vdd} 110.05n 0)
rd1 d1_source d1 50 ; source impedance
vd2 d2_source 0 pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 90n 0 90.05n {vdd} 100n {vdd} 100.05n 0)
rd2 d2_source d2 50 ; source impedance
vd3 d3_source 0 pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 80n 0 80.05n {vdd} 90n {vdd} 90.05n 0)
rd3 d3_source d3 50 ; source impedance
vd4 d4_source 0 pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 80n 0 80.05n {vdd} 90n {vdd} 90.05n 0)
rd4 d4_source d4 50 ; source impedance
vd5 d5_source 0 pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 70n 0 70.05n {vdd} 80n {vdd} 80.05n 0 90n 0 90.05n {vdd} 100n {vdd} 100.05n 0 110n 0 110.05n {vdd})
rd5 d5_source d5 50 ; source impedance
vd6 d6_source 0 pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 80n 0 80.05n {vdd} 90n {vdd} 90.05n 0 100n 0 100.05n {vdd})
rd6 d6_source d6 50 ; source impedance
vd7 d7_source 0 pwl(0 0 40n 0 40.05n {vdd} 60n {vdd} 60.05n 0 90n 0 90.05n {vdd})
rd7 d7_source d7 50 ; source impedance

* driver inputs
cload0 ctl0 0 10f ; driver input
cload1 ctl1 0 10f ; driver input
cload2 ctl2 0 10f ; driver input
cload3 ctl3 0 10f ; driver input
cload4 ctl4 0 10f ; driver input
cload5 ctl5 0 10f ; driver input
cload6 ctl6 0 10f ; driver input
cload7 ctl7 0 10f ; driver input
cload8 ctl8 0 10f ; driver input
cload9 ctl9 0 10f ; driver input
cload10 ctl10 0 10f ; driver input
cload11 ctl11 0 10f ; driver input
cload12 ctl12 0 10f ; driver input
cload13 ctl13 0 10f ; driver input
cload14 ctl14 0 10f ; driver input
cload15 ctl15 0 10f ; driver input
cload16 ctl16 0 10f ; driver input
cload17 ctl17 0 10f ; driver input
cload18 ctl18 0 10f ; driver input
cload19 ctl19 0 10f ; driver input
cload20 ctl20 0 10f ; driver input
cload21 ctl21 0 10f ; driver input
cload22 ctl22 0 10f ; driver input
cload23 ctl23 0 10f ; driver input
cload24 ctl24 0 10f ; driver input
cload25 ctl25 0 10f ; driver input
cload26 ctl26 0 10f ; driver input
cload27 ctl27 0 10f ; driver input
cload28 ctl28 0 10f ; driver input
cload29 ctl29 0 10f ; driver input
cload30 ctl30 0 10f ; driver input
cload31 ctl31 0 10f ; driver input
cload32 ctl32 0 10f ; driver input
cload33 ctl33 0 10f ; driver input
cload34 ctl34 0 10f ; driver input
cload35 ctl35 0 10f ; driver input
cload36 ctl36 0 10f ; driver input
cload37 ctl37 0 10f ; driver input
cload38 ctl38 0 10f ; driver input
cload39 ctl39 0 10f ; driver input
cload40 ctl40 0 10f ; driver input
cload41 ctl41 0 10f ; driver input
cload42 ctl42 0 10f ; driver input
cload43 ctl43 0 10f ; driver input
cload44 ctl44 0 10f ; driver input
cload45 ctl45 0 10f ; driver input
cload46 ctl46 0 10f ; driver input
cload47 ctl47 0 10f ; driver input

.save v(clk) v(vdd_ref)
.save v(ctl0) v(ctl1) v(ctl2) v(ctl3) v(ctl4) v(ctl5) v(ctl6) v(ctl7) v(ctl8) v(ctl9) v(ctl10) v(ctl11)
.save v(ctl12) v(ctl13) v(ctl14) v(ctl15) v(ctl16) v(ctl17) v(ctl18) v(ctl19) v(ctl20) v(ctl21) v(ctl22) v(ctl23)
.save v(ctl24) v(ctl25) v(ctl26) v(ctl27) v(ctl28) v(ctl29) v(ctl30) v(ctl31) v(ctl32) v(ctl33) v(ctl34) v(ctl35)
.save v(ctl36) v(ctl37) v(ctl38) v(ctl39) v(ctl40) v(ctl41) v(ctl42) v(ctl43) v(ctl44) v(ctl45) v(ctl46) v(ctl47)

.control
tran 10p 120n

let vhalf = v(vdd_ref)[0] / 2
compose codes values 0 127 128 255 1 32 90 165 195 224
compose weight values 1 2 4 8 16 32

* Every meas result is sent to /dev/null, so only the figures at the end are printed.
* A failed meas keeps its value, so each one starts from -1 and is counted if it is still there.

* levels 3 ns after each rising edge
* The first two edges fall in reset and must show the reset code (code 0 in pair B).
let mismatches = 0
let failed = 0
let checks = 0
let edge = 0
repeat 12
  let tsample = 5.025e-9 + edge * 10e-9 + 3e-9
  let code = 0
  let phase = 0
  if edge ge 2
    let code = codes[edge - 2]
    let phase = 1 - (edge - 2) + 2 * floor((edge - 2) / 2)
  end
  let cell = 0
  repeat 12
    if cell lt 5
      let on = floor(code / weight[cell]) - 2 * floor(code / weight[cell + 1])
    else
      let on = floor(code / 32) ge cell - 4
    end
    let gate = 0
    repeat 4
      let node = 4 * cell + gate
      let odd = gate - 2 * floor(gate / 2)
      let pair = (gate ge 2) * phase + (gate lt 2) * (1 - phase)
      let expected = pair * (odd * on + (1 - odd) * (1 - on))
      let level = -1
      meas tran level find v(ctl$&node) at=$&tsample > /dev/null
      if level lt -0.5
        let failed = failed + 1
      else
        if (level gt vhalf) ne expected
          let mismatches = mismatches + 1
          echo mismatch at edge $&edge on ctl$&node
        end
      end
      let checks = checks + 1
      let gate = gate + 1
    end
    let cell = cell + 1
  end
  let edge = edge + 1
end

* clock to ctl at the first edge after reset
* Code 0x00 goes into pair A there, so an rises and bn falls in every cell.
let rise_min = 1
let rise_max = 0
let fall_min = 1
let fall_max = 0
let cell = 0
repeat 12
  let node = 4 * cell + 2
  let delay = -1
  meas tran delay trig v(clk) val=$&vhalf rise=3 targ v(ctl$&node) val=$&vhalf rise=1 > /dev/null
  if delay lt 0
    let failed = failed + 1
  end
  let rise_min = (delay lt rise_min) * delay + (delay ge rise_min) * rise_min
  let rise_max = (delay gt rise_max) * delay + (delay le rise_max) * rise_max
  let node = 4 * cell
  let delay = -1
  meas tran delay trig v(clk) val=$&vhalf rise=3 targ v(ctl$&node) val=$&vhalf fall=1 > /dev/null
  if delay lt 0
    let failed = failed + 1
  end
  let fall_min = (delay lt fall_min) * delay + (delay ge fall_min) * fall_min
  let fall_max = (delay gt fall_max) * delay + (delay le fall_max) * fall_max
  let cell = cell + 1
end

* operating point and first reset code
* d_cosim outputs stay 0 until its first event, so no control is high at the operating point.
let op_high = 0
let node = 0
repeat 48
  let op_high = op_high + (v(ctl$&node)[0] gt vhalf)
  let node = node + 1
end
let reset_code = -1
meas tran reset_code when v(ctl0)=$&vhalf rise=1 > /dev/null
if reset_code lt 0
  let failed = failed + 1
end

let ctl_checks = checks
let ctl_mismatches = mismatches
let failed_measures = failed
let op_ctl_high = op_high
let reset_code_ps = reset_code * 1e12
let clk_to_ctl_rise_min_ps = rise_min * 1e12
let clk_to_ctl_rise_max_ps = rise_max * 1e12
let clk_to_ctl_fall_min_ps = fall_min * 1e12
let clk_to_ctl_fall_max_ps = fall_max * 1e12
print ctl_checks ctl_mismatches failed_measures op_ctl_high reset_code_ps
print clk_to_ctl_rise_min_ps clk_to_ctl_rise_max_ps clk_to_ctl_fall_min_ps clk_to_ctl_fall_max_ps
.endc

.end
