Held-out load bench: the fit of d = g h + p at one slew predicts the load left out of it
* For each central cell this prints NAME_err_pct, the worst error over its parts, and each part's error
* under its own name. A part is one arc of char/NAME.char (related pin, output, sense), one side state that
* the arc's when allows, and one input edge. Its delay, 50 % in to 50 % out, is simulated at the fit loads
* of char/grid.txt (indices 1 2 3 5: 1.5, 4, 10 and 60 fF) and at the held-out load (index 4: 25 fF), all at
* the fit slew (index 2: 0.07 ns). A straight line in the load, fitted by least squares to the four fit
* loads, predicts the held-out delay, and the error is |predicted - simulated| / simulated x 100.
* Since h is the load over a fixed input capacitance, the line in the load is the same fit as d = g h + p.
*
* Each input is a straight ramp whose 20-80 % time is the slew, so the whole ramp takes slew / 0.6, and it
* starts from the DC operating point. The load is a plain capacitor to ground. The four cells share the
* ideal input sources and supplies, so each sees its own drive whatever the others do; each run measures one
* part. PB of wc_cmux_tg is the complement of P and ramps with it, at the same time and slew.
* A part's figure is CELL_PIN_SIDE_Yedge_err_pct, which ngspice prints in lower case: the related pin, the
* side state and Y's edge, so wc_cmux_tg_ci_p1_a0_yrise_err_pct is CI to Y with P = 1 and A = 0, Y rising.
* A measure that finds nothing leaves its sentinel of 1 s, and the deck then prints the part's and the
* cell's figure as "failed" (signoff voids the run for the failed measure in any case).

.param slew = 70p
.param start = 100p
.param ramp = {slew / 0.6}
.param cload = 1.5f
* Level of each input, as a fraction of the supply, before and after the ramp; the control section sets them
.param from_a = 0 to_a = 0 from_b = 0 to_b = 0 from_ci = 0 to_ci = 0 from_p = 0 to_p = 0

Vpower vpwr 0 {vdd}
Vground vgnd 0 0

Va a 0 PWL(0 {from_a * vdd} {start} {from_a * vdd} {start + ramp} {to_a * vdd})
Vb b 0 PWL(0 {from_b * vdd} {start} {from_b * vdd} {start + ramp} {to_b * vdd})
Vci ci 0 PWL(0 {from_ci * vdd} {start} {from_ci * vdd} {start + ramp} {to_ci * vdd})
Vp p 0 PWL(0 {from_p * vdd} {start} {from_p * vdd} {start + ramp} {to_p * vdd})
Vpb pb 0 PWL(0 {(1 - from_p) * vdd} {start} {(1 - from_p) * vdd} {start + ramp} {(1 - to_p) * vdd})

Xinv a y_inv vgnd vgnd vpwr vpwr wc_inv_2
Xxnor a b y_xnor vgnd vgnd vpwr vpwr wc_xnor2_tg
Xxor a b y_xor vgnd vgnd vpwr vpwr wc_xor2_tg
Xcmux a ci p pb y_cmux vgnd vgnd vpwr vpwr wc_cmux_tg

Cinv y_inv 0 {cload}
Cxnor y_xnor 0 {cload}
Cxor y_xor 0 {cload}
Ccmux y_cmux 0 {cload}

.control
set num_threads=1
* The fit loads first, then the held-out load, in farads
compose loads values 1.5e-15 4e-15 10e-15 60e-15 25e-15
set cells = ( wc_inv_2 wc_xnor2_tg wc_xor2_tg wc_cmux_tg )
set outs = ( y_inv y_xnor y_xor y_cmux )
set edges = ( rise fall )
* The arcs of char/NAME.char, one entry for each side state that the arc's when allows: the part's name,
* its cell (1 to 4 as in cells), the related pin, the sense (1 positive, -1 negative) and each input's level
* before the input rises (the related pin's level is 0 there, and it falls from 1).
set arc = ( wc_inv_2_A
+ wc_xnor2_tg_A_B1 wc_xnor2_tg_A_B0 wc_xnor2_tg_B_A1 wc_xnor2_tg_B_A0
+ wc_xor2_tg_A_B0 wc_xor2_tg_A_B1 wc_xor2_tg_B_A0 wc_xor2_tg_B_A1
+ wc_cmux_tg_CI_P1_A0 wc_cmux_tg_CI_P1_A1 wc_cmux_tg_A_P0_CI0 wc_cmux_tg_A_P0_CI1
+ wc_cmux_tg_P_CI1_A0 wc_cmux_tg_P_CI0_A1 )
set cell =  ( 1  2  2  2  2  3  3  3  3  4  4  4  4  4  4 )
set pin =   ( a  a  a  b  b  a  a  b  b  ci ci a  a  p  p )
set sense = ( -1 1  -1 1  -1 1  -1 1  -1 1  1  1  1  1  -1 )
set lev_a = ( 0  0  0  1  0  0  0  0  1  0  1  0  0  0  1 )
set lev_b = ( 0  1  0  0  0  0  1  0  0  0  0  0  0  0  0 )
set lev_ci = ( 0 0  0  0  0  0  0  0  0  0  0  0  1  1  0 )
set lev_p = ( 0  0  0  0  0  0  0  0  0  1  1  0  0  0  0 )
compose worst values 0 0 0 0
compose failed values 0 0 0 0
let r = 1
while r <= 15
  let c = $cell[$&r]
  let e = 1
  while e <= 2
    alterparam from_a = $lev_a[$&r]
    alterparam to_a = $lev_a[$&r]
    alterparam from_b = $lev_b[$&r]
    alterparam to_b = $lev_b[$&r]
    alterparam from_ci = $lev_ci[$&r]
    alterparam to_ci = $lev_ci[$&r]
    alterparam from_p = $lev_p[$&r]
    alterparam to_p = $lev_p[$&r]
    if e = 1
      alterparam to_$pin[$&r] = 1
    else
      alterparam from_$pin[$&r] = 1
    end
    if $sense[$&r] > 0
      let o = e
    else
      let o = 3 - e
    end
    set part = $arc[$&r]_Y$edges[$&o]
    set figure = $arc[$&r]_Y$edges[$&o]_err_pct
    let d = vector(5)
    let lost = 0
    let j = 0
    while j < 5
      let cj = loads[j]
      alterparam cload = $&cj
      reset
      * The stop time grows with the load by 32 kOhm, three times the slope of the slowest arc at ss
      * (wc_xor2_tg A to Y rising with B high, 768 ps at 60 fF), so every measure lands with room to spare.
      * A 1 ps step moves no figure by more than 0.003 points against 0.25 ps.
      let stop = 0.6e-9 + 32e3 * loads[j]
      tran 1p $&stop
      let half = 0.5 * v(vpwr)[0]
      let delay = 1
      meas tran delay trig v($pin[$&r]) val=$&half $edges[$&e]=1 targ v($outs[$&c]) val=$&half $edges[$&o]=1
      if delay >= 1
        let lost = 1
      end
      let d[j] = delay
      let j = j + 1
    end
    * Least squares over the fit loads, then the prediction at the held-out load
    let cf = loads[0,3]
    let df = d[0,3]
    let slope = mean((cf - mean(cf)) * (df - mean(df))) / mean((cf - mean(cf)) * (cf - mean(cf)))
    let predicted = mean(df) + slope * (loads[4] - mean(cf))
    let err = abs(predicted - d[4]) / d[4] * 100
    let ps = d * 1e12
    echo $part delays in ps at 1.5 4 10 60 fF and held out at 25 fF $&ps
    if lost
      let failed[c - 1] = 1
      echo "$figure = failed"
    else
      echo "$figure = $&err"
      if err > worst[c - 1]
        let worst[c - 1] = err
      end
    end
    let e = e + 1
  end
  let r = r + 1
end
let c = 1
while c <= 4
  let w = worst[c - 1]
  if failed[c - 1]
    echo "$cells[$&c]_err_pct = failed"
  else
    echo "$cells[$&c]_err_pct = $&w"
  end
  let c = c + 1
end
.endc

.end
