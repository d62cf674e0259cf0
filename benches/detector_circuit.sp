* Detector bench circuit

* supplies
Vdd vdd 0 {vdd}
Vsrc vsrc 0 {vdd}

* reference through its 100 ohm source impedance
Vref refs 0 PULSE(0 {vdd} 1n {ref_edge_ps*1p} {ref_edge_ps*1p} {4n-ref_edge_ps*1p} 8n)
Rref refs ref 100

* div through div8's output stage and route
* A div period of 9.6 ns leads the first ref edge by about 800 ps and lags the second by as much.
Vdiv divs 0 PULSE(0 {vdd} 0.1n 30p 30p 3.97n 9.6n)
Rdiv divs divd 200
Xq s3 divd vsrc 0 sg13g2_buf_1 ; stands in for the last Johnson flip-flop's output
Xws3 s3 0 cparasitic c=1.5f
Xbuf divb s3 vsrc 0 sg13g2_buf_2 ; div8's output buffer
Xwdiv divb 0 cparasitic c=20f ; div8's route to the detector
Vpin divb div 0

* device under test and its load
Xdut ref div early vdd 0 bbpd
Xcap capn early vsrc 0 sg13g2_inv_1 ; stands in for the capture flip-flop D pin, larger
Xwe early 0 cparasitic c=10f

.option method=trap
