Clock loads of the demux, phase detector, divider and slicers
.include header.spice
.include cells.spice

* supplies and enable
Vdd_ip vdd 0 {vdd}
Vlow low 0 0
Ven en 0 PWL(0 0 50p 0 65p {vdd})

* four phases at 4 GHz with 20 ps edges, ck_err on every ck0 edge
Vck0 ck0 0 PULSE(0 {vdd} 100p 20p 20p 105p 250p)
Vck90 ck90 0 PULSE(0 {vdd} 162.5p 20p 20p 105p 250p)
Vck180 ck180 0 PULSE(0 {vdd} 225p 20p 20p 105p 250p)
Vck270 ck270 0 PULSE(0 {vdd} 287.5p 20p 20p 105p 250p)
Vcke ck_err 0 PULSE(0 {vdd} 100p 20p 20p 105p 250p)

* one sensing source for each block on each clock
Vs0sl ck0 k0sl 0
Vs0pd ck0 k0pd 0
Vs0dm ck0 k0dm 0
Vs0dv ck0 k0dv 0
Vs1sl ck90 k1sl 0
Vs1pd ck90 k1pd 0
Vs1dm ck90 k1dm 0
Vs2pd ck180 k2pd 0
Vs2dm ck180 k2dm 0
Vs2sl ck180 k2sl 0
Vs3sl ck270 k3sl 0
Vs3pd ck270 k3pd 0
Vs3dm ck270 k3dm 0
Vsesl ck_err kesl 0

* summer stand-in, 100 mVppd toggling every 1 ns through the summer load impedance
Vsp sps 0 PULSE(0.55 0.45 0.6n 25p 25p 975p 2n)
Vsn sns 0 PULSE(0.45 0.55 0.6n 25p 25p 975p 2n)
Rsp sps sum_p 135
Rsn sns sum_n 135

* every block that the lane hangs on the clocks
Xse sum_p sum_n k0sl rze_p rze_n qe qeb low low low low low low en vdd 0 slicer
Xsx sum_p sum_n k1sl rzx_p rzx_n qx qxb low low low low low low en vdd 0 slicer
Xso sum_p sum_n k2sl rzo_p rzo_n qo qob low low low low low low en vdd 0 slicer
Xsy sum_p sum_n k3sl rzy_p rzy_n qy qyb low low low low low low en vdd 0 slicer
Xerr sum_p sum_n kesl qerr low low low low low low low en vdd 0 err_slicer
Xsel rze_p rze_n rzo_p rzo_n d db en vdd 0 dfe_sel
Xdiv k0dv clk1g clk500 en_err en vdd 0 clkdiv
Xpd qe qx qo qy k0pd k1pd k2pd k3pd up0 dn0 up1 dn1 en vdd 0 bbpd
Xdmx qe qx qo qy qerr k0dm k1dm k2dm k3dm clk1g
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 errq en vdd 0 demux

* logic loads, as in the lane bench
Cld0 dout0 0 1f
Cld1 dout1 0 1f
Cld2 dout2 0 1f
Cld3 dout3 0 1f
Cld4 dout4 0 1f
Cld5 dout5 0 1f
Cld6 dout6 0 1f
Cld7 dout7 0 1f
Cld8 dout8 0 1f
Cld9 dout9 0 1f
Cld10 dout10 0 1f
Cld11 dout11 0 1f
Cld12 dout12 0 1f
Cld13 dout13 0 1f
Cld14 dout14 0 1f
Cld15 dout15 0 1f
Clderr errq 0 1f
Clg clk1g 0 2f
Clh clk500 0 2f

* wire on every net between blocks
Cw_en_err en_err 0 {0.15f*cscale}
Cw_clk1g clk1g 0 {0.15f*cscale}
Cw_sum_p sum_p 0 {0.15f*cscale}
Cw_sum_n sum_n 0 {0.15f*cscale}
Cw_d d 0 {0.15f*cscale}
Cw_db db 0 {0.15f*cscale}
Cw_rze_p rze_p 0 {0.15f*cscale}
Cw_rze_n rze_n 0 {0.15f*cscale}
Cw_rzo_p rzo_p 0 {0.15f*cscale}
Cw_rzo_n rzo_n 0 {0.15f*cscale}
Cw_rzx_p rzx_p 0 {0.15f*cscale}
Cw_rzx_n rzx_n 0 {0.15f*cscale}
Cw_rzy_p rzy_p 0 {0.15f*cscale}
Cw_rzy_n rzy_n 0 {0.15f*cscale}
Cw_qe qe 0 {0.15f*cscale}
Cw_qx qx 0 {0.15f*cscale}
Cw_qo qo 0 {0.15f*cscale}
Cw_qy qy 0 {0.15f*cscale}
Cw_qeb qeb 0 {0.15f*cscale}
Cw_qxb qxb 0 {0.15f*cscale}
Cw_qob qob 0 {0.15f*cscale}
Cw_qyb qyb 0 {0.15f*cscale}
Cw_qerr qerr 0 {0.15f*cscale}
Cw_up0 up0 0 {0.15f*cscale}
Cw_dn0 dn0 0 {0.15f*cscale}
Cw_up1 up1 0 {0.15f*cscale}
Cw_dn1 dn1 0 {0.15f*cscale}

.options method=gear reltol=1e-4 rshunt=1e9
.control
set num_threads=1
tran 1p 1.3n 0 1p
echo "progress: transient done"

* average the charge over the second to fourth rise of each clock
* The first rise is left out, because the flops are still leaving their reset state.
let vsup = v(vdd)[0]

foreach sense vs0sl vs0pd vs0dm vs0dv vsesl
  let total = 0
  foreach rise 1 2 3
    let t_from = 70e-12 + 0 + $rise*250e-12
    let t_to = t_from + 100e-12
    meas tran charge integ i($sense) from=t_from to=t_to
    let total = total + charge
  end
  let farads_ff = total/3/vsup*1e15
  echo "load_$sense = $&farads_ff fF"
end

foreach sense vs1sl vs1pd vs1dm
  let total = 0
  foreach rise 1 2 3
    let t_from = 70e-12 + 62.5e-12 + $rise*250e-12
    let t_to = t_from + 100e-12
    meas tran charge integ i($sense) from=t_from to=t_to
    let total = total + charge
  end
  let farads_ff = total/3/vsup*1e15
  echo "load_$sense = $&farads_ff fF"
end

foreach sense vs2sl vs2pd vs2dm
  let total = 0
  foreach rise 1 2 3
    let t_from = 70e-12 + 125e-12 + $rise*250e-12
    let t_to = t_from + 100e-12
    meas tran charge integ i($sense) from=t_from to=t_to
    let total = total + charge
  end
  let farads_ff = total/3/vsup*1e15
  echo "load_$sense = $&farads_ff fF"
end

foreach sense vs3sl vs3pd vs3dm
  let total = 0
  foreach rise 1 2 3
    let t_from = 70e-12 + 187.5e-12 + $rise*250e-12
    let t_to = t_from + 100e-12
    meas tran charge integ i($sense) from=t_from to=t_to
    let total = total + charge
  end
  let farads_ff = total/3/vsup*1e15
  echo "load_$sense = $&farads_ff fF"
end
.endc
.end
