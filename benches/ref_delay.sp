* Reference delay to the detector pin
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice
.param pin_level={vdd} steps_per_ns=500
.include run.spice
.csparam vdd_level={vdd}
.csparam tmax={1e-9/steps_per_ns}

* pin_level: the reference pin's high level, vdd unless given
* steps_per_ns: largest time step, 500 a nanosecond unless given

* supplies
Vvdd vdd 0 {vdd}

* Reference through its source impedance, as in the loop decks
Vref ref_source 0 PULSE(0 {pin_level} 1n 30p 30p {4n-30p} 8n)
Rref ref_source ref 100

* Reference path and the detector, div held low through its driver
Xref ref ref_det ref_clk vdd 0 ref_buf
Cref_clk ref_clk 0 20f
Xdivdrive 0 div vdd 0 div8_drive
Xbbpd ref_det div early vdd 0 bbpd
Cearly early 0 3f

.option method=trap
.control
set noaskquit
tran $&tmax 3n 0 $&tmax
let half = vdd_level / 2
let crossing = -1
meas tran crossing when v(ref_det)=$&half rise=1
if crossing < 0
  echo "error: the detector's reference pin did not rise"
  quit 1
end
let ref_delay_ps = (crossing - 1n) * 1e12
echo "ref_delay_ps = $&ref_delay_ps"
quit 0
.endc
.end
