* band_bank: the coarse band bank alone, its bits' capacitance and Q at 5.5 GHz, gate and node levels and static current

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* tank pins held at the collectors' DC level through 100 Meg each, 10 nS beside the bank's mS
VTANK tank_dc 0 {vdd-0.06}
RHP tank_dc tp 100Meg
RHN tank_dc tn 100Meg

* unit differential AC current: 1 A into TP and out of TN
IAC tn tp dc 0 ac 1

* BAND[2:0] from VDDD or VSS through 1 k, set by band; the control section steps it
.param band=7
.include band_pins.sp

XBANK tp tn band2 band1 band0 vdda vddd 0 band_bank
.csparam vdda_level={vdd}
.csparam vddd_level={vddd}

.control
set noaskquit

* Admittances per side at 5.5 GHz, capacitance as Im(Y)/omega and Q as Im(Y)/Re(Y). The bank's is
* Y = 2*I/(V(TP) - V(TN)) with I = 1 A: twice the differential admittance, as the bank is symmetric
* about its virtual ground. A bit's own is read from its own current: the kit's cap_cmim is a fixed
* 55 mohm in series with its capacitor (capacitors_mod.lib), so the drop from TP to its inner node 1,
* over 55 mohm, is the current into a MIM. A bit's units are alike and in parallel, so bit k's current
* on the P side is 2^k times its first unit's; the deck names no other unit, and runs on a bank with
* other unit counts too, where own_sum_error_pct shows the miscount.
* BAND high takes a bit out, so all off is band 7, bit k alone on is band 7 - 2^k and all on band 0.
* The step of bit k is the bank's admittance at the band with bit k alone on against all off. That
* difference is the right reading for the step and the binary weights, since it is what the tank gains when the bit switches in, and q_step_bk is the Q of that gain. It is not the
* bit's own admittance when on (it is on minus off), so the bit's capacitance and Q on and off, and
* its series resistance on (r_on_bk_ohm, per side), come from its own current instead. The bits'
* own currents add up to the 1 A drive less the 100 Meg loads, and own_sum_error_pct prints by how
* much they miss.
foreach band 7 6 5 3 0
  alterparam band = $band
  reset
  ac lin 1 5.5e9 5.5e9
  let w = 2*pi*5.5e9
  let vd = v(tp) - v(tn)
  let ybank = 2/vd
  let ib0 = (v(tp) - v(xbank.xb0.xu1.xca.1))/55m
  let ib1 = 2*(v(tp) - v(xbank.xb1.xu1.xca.1))/55m
  let ib2 = 4*(v(tp) - v(xbank.xb2.xu1.xca.1))/55m
  let own_sum_error = 100*(mag(ib0 + ib1 + ib2) - 1)
  echo "own_sum_error_pct = $&own_sum_error"
  let yr = real(ybank)
  let yi = imag(ybank)

  * all off: the bank, and each bit's own off admittance
  if $band = 7
    set yr_off = "$&yr"
    set yi_off = "$&yi"
    let c_all = yi/w*1e15
    let q_all = yi/yr
    echo "all_off_ff = $&c_all"
    echo "q_all_off = $&q_all"
    let own = 2*ib0/vd
    let c_off = imag(own)/w*1e15
    let q_off = imag(own)/real(own)
    echo "off_b0_ff = $&c_off"
    echo "q_off_b0 = $&q_off"
    let own = 2*ib1/vd
    let c_off = imag(own)/w*1e15
    let q_off = imag(own)/real(own)
    echo "off_b1_ff = $&c_off"
    echo "q_off_b1 = $&q_off"
    let own = 2*ib2/vd
    let c_off = imag(own)/w*1e15
    let q_off = imag(own)/real(own)
    echo "off_b2_ff = $&c_off"
    echo "q_off_b2 = $&q_off"
  end

  * bit k alone on (band 7 - 2^k): its step against all off, and its own admittance on
  if $band = 6 | $band = 5 | $band = 3
    set bit = 0
    let own = 2*ib0/vd
    if $band = 5
      set bit = 1
      let own = 2*ib1/vd
    end
    if $band = 3
      set bit = 2
      let own = 2*ib2/vd
    end
    let dyr = yr - $yr_off
    let dyi = yi - $yi_off
    let step = dyi/w*1e15
    let q_step = dyi/dyr
    let c_on = imag(own)/w*1e15
    let q_on = imag(own)/real(own)
    set step_b$bit = "$&step"
    echo "step_b{$bit}_ff = $&step"
    echo "q_step_b{$bit} = $&q_step"
    let r_on = real(1/own)
    echo "on_b{$bit}_ff = $&c_on"
    echo "q_on_b{$bit} = $&q_on"
    echo "r_on_b{$bit}_ohm = $&r_on"
  end

  * all on
  if $band = 0
    let c_all = yi/w*1e15
    let q_all = yi/yr
    echo "all_on_ff = $&c_all"
    echo "q_all_on = $&q_all"
  end
end

* binary weights: bit 1's and bit 2's steps against bit 0's
let weight_b1 = $step_b1/$step_b0
let weight_b2 = $step_b2/$step_b0
echo "weight_b1 = $&weight_b1"
echo "weight_b2 = $&weight_b2"

* Gate and switch node levels with every BAND pin low (band 0, every bit on) and high (band 7):
* on, G at VDDA and the switch nodes at VSS; off, G at VSS and the nodes at VDDD, where BAND holds
* them. shift_gap_mv is each level's distance from its rail.
foreach band 0 7
  alterparam band = $band
  reset
  op
  set state = on
  let g_rail = vdda_level
  let node_rail = 0
  if $band = 7
    set state = off
    let g_rail = 0
    let node_rail = vddd_level
  end
  foreach bit 0 1 2
    let g = v(xbank.xb{$bit}.g)
    let a = v(xbank.xb{$bit}.a)
    let b = v(xbank.xb{$bit}.b)
    let gap = 1000*abs(g - g_rail)
    echo "bit{$bit}_g_{$state}_v = $&g"
    echo "shift_gap_mv = $&gap"
    let gap = 1000*max(abs(a - node_rail), abs(b - node_rail))
    echo "bit{$bit}_a_{$state}_v = $&a"
    echo "bit{$bit}_b_{$state}_v = $&b"
    echo "shift_gap_mv = $&gap"
  end
  * Static current: VDDA's, the VDDD pin's, what the three BAND pins take from the logic, and
  * static_ua, their sum, which is what the bank returns at VSS.
  let i_vdda = -i(vdda)*1e6
  let i_vddd = -i(vddd)*1e6
  let i_band = -(i(eband2) + i(eband1) + i(eband0))*1e6
  let i_static = i_vdda + i_vddd + i_band
  echo "vdda_static_{$state}_ua = $&i_vdda"
  echo "vddd_static_{$state}_ua = $&i_vddd"
  echo "band_pins_{$state}_ua = $&i_band"
  echo "static_ua = $&i_static"
end
quit 0
.endc

.end
