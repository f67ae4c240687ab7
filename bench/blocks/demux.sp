Demultiplexer testbench
* Written by demux_deck.py beside it, which holds the pattern and the expected words.

.include header.spice
.include cells.spice

* supply
Vdd vdd 0 {vdd}

* four-phase clocks, first ck0 rise at 300 ps, starting in a consistent state, word clock 30 ps after every fourth
* each phase high for 125 ps of 250 ps (50% duty)
Vck0 ck0s 0 PULSE(0 {vdd} 292.5p 15p 15p 110p 250p)
Vck90 ck90s 0 PULSE(0 {vdd} 355p 15p 15p 110p 250p)
Vck180 ck180s 0 PULSE({vdd} 0 292.5p 15p 15p 110p 250p)
Vck270 ck270s 0 PULSE({vdd} 0 355p 15p 15p 110p 250p)
Vclk1g clk1gs 0 PULSE(0 {vdd} 322.5p 15p 15p 485p 1000p)
Rck0 ck0s ck0 100
Rck90 ck90s ck90 100
Rck180 ck180s ck180 100
Rck270 ck270s ck270 100
Rclk1g clk1gs clk1g 100

* held slicer decisions, a fixed-seed random pattern with isolated bits, 50 ps after each sampling clock
Vqe qes 0 PWL(0 {vdd}
+ 842.5p {vdd} 857.5p 0
+ 1092.5p 0 1107.5p {vdd}
+ 1342.5p {vdd} 1357.5p 0
+ 1592.5p 0 1607.5p {vdd}
+ 1842.5p {vdd} 1857.5p 0
+ 2092.5p 0 2107.5p {vdd}
+ 2592.5p {vdd} 2607.5p 0
+ 3092.5p 0 3107.5p {vdd}
+ 3342.5p {vdd} 3357.5p 0
+ 3592.5p 0 3607.5p {vdd}
+ 3842.5p {vdd} 3857.5p 0
+ 4092.5p 0 4107.5p {vdd}
+ 4342.5p {vdd} 4357.5p 0
+ 4592.5p 0 4607.5p {vdd}
+ 4842.5p {vdd} 4857.5p 0
+ 5342.5p 0 5357.5p {vdd}
+ 6092.5p {vdd} 6107.5p 0
+ 6592.5p 0 6607.5p {vdd}
+ 7342.5p {vdd} 7357.5p 0
+ 8092.5p 0 8107.5p {vdd}
+ 8342.5p {vdd} 8357.5p 0
+ 8592.5p 0 8607.5p {vdd}
+ 9092.5p {vdd} 9107.5p 0
+ 9342.5p 0 9357.5p {vdd}
+ 9592.5p {vdd} 9607.5p 0
+ 9842.5p 0 9857.5p {vdd})
Vqx qxs 0 PWL(0 {vdd}
+ 1155.0p {vdd} 1170.0p 0
+ 1405.0p 0 1420.0p {vdd}
+ 1655.0p {vdd} 1670.0p 0
+ 2155.0p 0 2170.0p {vdd}
+ 2655.0p {vdd} 2670.0p 0
+ 2905.0p 0 2920.0p {vdd}
+ 3155.0p {vdd} 3170.0p 0
+ 3405.0p 0 3420.0p {vdd}
+ 3905.0p {vdd} 3920.0p 0
+ 4155.0p 0 4170.0p {vdd}
+ 4405.0p {vdd} 4420.0p 0
+ 4655.0p 0 4670.0p {vdd}
+ 5405.0p {vdd} 5420.0p 0
+ 5655.0p 0 5670.0p {vdd}
+ 5905.0p {vdd} 5920.0p 0
+ 6155.0p 0 6170.0p {vdd}
+ 6405.0p {vdd} 6420.0p 0
+ 6655.0p 0 6670.0p {vdd}
+ 6905.0p {vdd} 6920.0p 0
+ 7155.0p 0 7170.0p {vdd}
+ 7405.0p {vdd} 7420.0p 0
+ 8155.0p 0 8170.0p {vdd}
+ 8405.0p {vdd} 8420.0p 0
+ 8905.0p 0 8920.0p {vdd}
+ 9155.0p {vdd} 9170.0p 0
+ 9405.0p 0 9420.0p {vdd})
Vqo qos 0 PWL(0 0
+ 1717.5p 0 1732.5p {vdd}
+ 1967.5p {vdd} 1982.5p 0
+ 2467.5p 0 2482.5p {vdd}
+ 2717.5p {vdd} 2732.5p 0
+ 2967.5p 0 2982.5p {vdd}
+ 3217.5p {vdd} 3232.5p 0
+ 3467.5p 0 3482.5p {vdd}
+ 3967.5p {vdd} 3982.5p 0
+ 4467.5p 0 4482.5p {vdd}
+ 4717.5p {vdd} 4732.5p 0
+ 4967.5p 0 4982.5p {vdd}
+ 5217.5p {vdd} 5232.5p 0
+ 5467.5p 0 5482.5p {vdd}
+ 6217.5p {vdd} 6232.5p 0
+ 6717.5p 0 6732.5p {vdd}
+ 7217.5p {vdd} 7232.5p 0
+ 7467.5p 0 7482.5p {vdd}
+ 8217.5p {vdd} 8232.5p 0
+ 8467.5p 0 8482.5p {vdd}
+ 9217.5p {vdd} 9232.5p 0
+ 9467.5p 0 9482.5p {vdd}
+ 9717.5p {vdd} 9732.5p 0
+ 9967.5p 0 9982.5p {vdd})
Vqy qys 0 PWL(0 {vdd}
+ 780.0p {vdd} 795.0p 0
+ 1030.0p 0 1045.0p {vdd}
+ 1280.0p {vdd} 1295.0p 0
+ 1780.0p 0 1795.0p {vdd}
+ 2030.0p {vdd} 2045.0p 0
+ 2280.0p 0 2295.0p {vdd}
+ 2530.0p {vdd} 2545.0p 0
+ 2780.0p 0 2795.0p {vdd}
+ 4030.0p {vdd} 4045.0p 0
+ 5030.0p 0 5045.0p {vdd}
+ 5280.0p {vdd} 5295.0p 0
+ 5530.0p 0 5545.0p {vdd}
+ 5780.0p {vdd} 5795.0p 0
+ 6030.0p 0 6045.0p {vdd}
+ 6780.0p {vdd} 6795.0p 0
+ 7030.0p 0 7045.0p {vdd}
+ 7280.0p {vdd} 7295.0p 0
+ 7530.0p 0 7545.0p {vdd}
+ 7780.0p {vdd} 7795.0p 0
+ 9780.0p 0 9795.0p {vdd})
* error decision once a word
Vqerr qerrs 0 PWL(0 0
+ 1342.5p 0 1357.5p {vdd}
+ 2342.5p {vdd} 2357.5p 0
+ 3342.5p 0 3357.5p {vdd}
+ 5342.5p {vdd} 5357.5p 0
+ 6342.5p 0 6357.5p {vdd}
+ 7342.5p {vdd} 7357.5p 0
+ 10342.5p 0 10357.5p {vdd})
Rqe qes qe 100
Rqx qxs qx 100
Rqo qos qo 100
Rqy qys qy 100
Rqerr qerrs qerr 100

Xdemux qe qx qo qy qerr ck0 ck90 ck180 ck270 clk1g
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 errq en vdd 0 demux

* load each output with a flop input and wire
Cl0 dout0 0 0.65f
Cl1 dout1 0 0.65f
Cl2 dout2 0 0.65f
Cl3 dout3 0 0.65f
Cl4 dout4 0 0.65f
Cl5 dout5 0 0.65f
Cl6 dout6 0 0.65f
Cl7 dout7 0 0.65f
Cl8 dout8 0 0.65f
Cl9 dout9 0 0.65f
Cl10 dout10 0 0.65f
Cl11 dout11 0 0.65f
Cl12 dout12 0 0.65f
Cl13 dout13 0 0.65f
Cl14 dout14 0 0.65f
Cl15 dout15 0 0.65f
Clerr errq 0 0.65f

* hold every flop with en until 150 ps, before the first ck0 rise
Ven ens 0 PWL(0 0 150p 0 165p {vdd})
Ren ens en 100

* give every node 1 Gohm to ground, because the cold operating point finds no solution without it
.options rshunt=1e9
.tran 1p 9.40n 0 1p

.control
set noaskquit
run
meas tran vsup avg v(vdd)
meas tran idd avg i(Vdd) from=2n
linearize v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(errq)
let vth = tran1.vsup / 2

* expected words 2 to 8, one value a word
compose x_dout0 values 0 0 0 0 0 1 1
compose x_dout1 values 1 1 1 1 0 0 1
compose x_dout2 values 0 1 0 0 1 0 0
compose x_dout3 values 1 0 1 1 1 1 0
compose x_dout4 values 0 0 1 0 1 1 1
compose x_dout5 values 0 0 0 0 0 0 0
compose x_dout6 values 0 1 1 1 1 0 1
compose x_dout7 values 1 0 1 0 1 1 1
compose x_dout8 values 1 0 1 0 1 0 0
compose x_dout9 values 0 1 0 1 1 1 1
compose x_dout10 values 1 1 1 0 0 0 0
compose x_dout11 values 0 0 1 1 1 1 0
compose x_dout12 values 1 0 1 0 1 1 1
compose x_dout13 values 0 1 1 0 0 1 0
compose x_dout14 values 0 0 1 0 1 1 1
compose x_dout15 values 1 1 1 0 0 0 0
compose x_errq values 1 0 1 1 0 1 0

* check each output early and late in every word, and time its change
let demux_errors = 0
let latest_ps = 0
let nwords = 7
foreach s dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 errq
  let w = v($s)
  let x = x_$s
  let j = 0
  while j < nwords
    let tl = 330 + (j + 2) * 1000
    let ia = tl + 150
    let ib = tl + 990
    let ic = tl - 10
    let early = w[ia] gt vth
    let late = w[ib] gt vth
    if early ne x[j]
      let demux_errors = demux_errors + 1
    end
    if late ne x[j]
      let demux_errors = demux_errors + 1
    end
    let before = w[ic] gt vth
    if before ne late
      let idx = ic
      let now = before
      while now eq before
        let idx = idx + 1
        let now = w[idx] gt vth
      end
      if idx - tl > latest_ps
        let latest_ps = idx - tl
      end
    end
    let j = j + 1
  end
end
let demux_latest_change_ps = latest_ps
let demux_power_uw = -tran1.idd * tran1.vsup * 1e6
let demux_duty_pct = 50
print demux_errors demux_latest_change_ps demux_power_uw demux_duty_pct
.endc
.end
