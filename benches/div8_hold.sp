* div8 hold and reset with the clock stopped
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.include run.spice
.csparam vdd_level={vdd}

Vdd vdd 0 {vdd}

* clock at 1 GHz with edges as fast as tspc_div2's
* It stops high for 1 us after the count reaches 0111, and low for 1 us at 1110.
* Edges at 2010 to 2013 ns count to 1111, where it stops high for 2.5 ns.
Vclk clk 0 PWL(0 0 1n 0 1.035n {vdd} 1.5n {vdd} 1.535n 0 2n 0 2.035n {vdd} 2.5n {vdd} 2.535n 0
+ 3n 0 3.035n {vdd} 3.5n {vdd} 3.535n 0 4n 0 4.035n {vdd} 4.5n {vdd} 4.535n 0
+ 5n 0 5.035n {vdd} 5.5n {vdd} 5.535n 0 6n 0 6.035n {vdd}
+ 1006.5n {vdd} 1006.535n 0 1007n 0 1007.035n {vdd} 1007.5n {vdd} 1007.535n 0
+ 1008n 0 1008.035n {vdd} 1008.5n {vdd} 1008.535n 0
+ 2010n 0 2010.035n {vdd} 2010.5n {vdd} 2010.535n 0 2011n 0 2011.035n {vdd} 2011.5n {vdd} 2011.535n 0
+ 2012n 0 2012.035n {vdd} 2012.5n {vdd} 2012.535n 0 2013n 0 2013.035n {vdd}
+ 2015.5n {vdd} 2015.535n 0 2016n 0 2016.035n {vdd} 2016.5n {vdd} 2016.535n 0)

* reset through the clock edges, with the clock stopped low, and with it stopped high
Vrst rst_n 0 PWL(0 0 3.7n 0 3.73n {vdd} 2008.6n {vdd} 2008.63n 0 2009.5n 0 2009.53n {vdd}
+ 2014n {vdd} 2014.03n 0 2014.8n 0 2014.83n {vdd})

* device under test, with the loop deck's state loads
Xdiv8 clk rst_n s3 s2 s1 s0 div vdd 0 div8
Cl3 s3 0 2f
Cl2 s2 0 2f
Cl1 s1 0 2f
Cl0 s0 0 2f
Cdiv div 0 30f ; about the detector's pin

.option method=trap
.control
set noaskquit
tran 2p 2017n 0 100p

* check the state and div at each point
* Each wanted value reads s3 s2 s1 s0 div as a binary number.
compose times values 3.4n 6.9n 1005.9n 1008.9n 2008.4n 2009.4n 2013.9n 2014.7n 2015.4n 2016.9n
compose want values 0 14 14 29 29 0 31 0 0 2
let half_level = vdd_level / 2
let low = vdd_level / 10
let failures = 0
let worst_mv = 0
let index = 0
while index < length(times)
  let when = times[index]
  let code = 0
  foreach line s3 s2 s1 s0 div
    let level = -10
    meas tran level find v($line) at=$&when
    if level < -1
      echo "error: $line not found at $&when"
      quit 1
    end
    let bit = level gt half_level
    let code = code * 2 + bit
    let miss = bit * (vdd_level - level) + (1 - bit) * level
    let worst_mv = max(worst_mv, miss * 1000)
  end
  if code ne want[index]
    let wanted = want[index]
    echo "error: state $&code at $&when, wanted $&wanted"
    let failures = failures + 1
  end
  let index = index + 1
end
echo "hold_rail_miss_mv = $&worst_mv"

* time from reset to div low, with the clock stopped low and high
let low_reset = -1
let high_reset = -1
meas tran low_reset trig v(rst_n) val=$&half_level fall=1 td=2008.4n targ v(div) val=$&half_level fall=1 td=2008.4n
meas tran high_reset trig v(rst_n) val=$&half_level fall=1 td=2013.9n targ v(div) val=$&half_level fall=1 td=2013.9n
if low_reset < 0 or high_reset < 0
  echo "error: div did not fall on reset"
  quit 1
end
let t_reset_clk_low_ps = low_reset * 1e12
let t_reset_clk_high_ps = high_reset * 1e12
echo "t_reset_clk_low_ps = $&t_reset_clk_low_ps"
echo "t_reset_clk_high_ps = $&t_reset_clk_high_ps"
let hold_ok = (failures = 0) and (worst_mv lt 1000 * low)
echo "hold_ok = $&hold_ok"
if hold_ok = 0
  quit 1
end
quit 0
.endc
.end
