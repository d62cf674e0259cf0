Tank admittance of one band, every fine state
.include header.spice
.include sg13g2_stdcell.spice
.include cells.spice

* coarse, bands: first coarse code and the number of codes swept from it
* every_state: the one band of the run swept in every fine state, the others at
* fine 0; -1 sweeps every band in every state, and a band outside the run none
* points: with write 1, every sweep takes this many points over 3.3 to 4.8 GHz
* and appends its imaginary admittance to a file: code 0 of each band to
* zero.txt, each unit alone in the first band to units.txt (units 1), each of
* the first band's pairs of units pair_a0 and pair_b0 to pair_a<n> and pair_b<n>
* live together to pairs.txt (pairs: how many, each pair in run.spice), and the
* codes check0 to check5 to checks.txt, each as twice the code plus prop
* (checks: how many), in check_band or, with -1, in every band
.param coarse=32 bands=1 every_state=-1 write=0 points=151 units=0 pairs=0 checks=0 check_band=-1
.param check0=0 check1=0 check2=0 check3=0 check4=0 check5=0
.include run.spice

* split codes into bits
.param c0v={vdd*(coarse-2*floor(coarse/2))}
.param c1v={vdd*(floor(coarse/2)-2*floor(coarse/4))}
.param c2v={vdd*(floor(coarse/4)-2*floor(coarse/8))}
.param c3v={vdd*(floor(coarse/8)-2*floor(coarse/16))}
.param c4v={vdd*(floor(coarse/16)-2*floor(coarse/32))}
.param c5v={vdd*(floor(coarse/32)-2*floor(coarse/64))}
.csparam high={vdd}
.csparam first_band={coarse}
.csparam bands={bands}
.csparam every_state={every_state}
.csparam write={write}
.csparam points={points}
.csparam units={units}
.csparam pairs={pairs}
.csparam checks={checks}
.csparam check_band={check_band}
.csparam check0={check0}
.csparam check1={check1}
.csparam check2={check2}
.csparam check3={check3}
.csparam check4={check4}
.csparam check5={check5}

* supplies, coil current through Vcoil
Vvdda vdda 0 {vdda}
Vvdd vdd 0 {vdd}
Vcoil vdda ct 0

* bias cell, enabled through 1 kohm as from the logic
Ven ensource 0 {vdd}
Ren ensource en 1k
Xbias vdda 0 en ibdiv ibbuf vb cgm_bias
XMbuf ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the buffer's tail reference
XCbuf ibbuf 0 cap_cmim w=10u l=10u ; the buffer's tail decoupling

* code bits through 1 kohm
Vc0 c0drive 0 {c0v}
Vc1 c1drive 0 {c1v}
Vc2 c2drive 0 {c2v}
Vc3 c3drive 0 {c3v}
Vc4 c4drive 0 {c4v}
Vc5 c5drive 0 {c5v}
Rc0 c0drive c0 1k
Rc1 c1drive c1 1k
Rc2 c2drive c2 1k
Rc3 c3drive c3 1k
Rc4 c4drive c4 1k
Rc5 c5drive c5 1k

* unit lines through 1 kohm, every unit dead at the start
Von0 on0drive 0 0
Ron0 on0drive on0 1k
Voff0 off0drive 0 {vdd}
Roff0 off0drive off0 1k
Von1 on1drive 0 0
Ron1 on1drive on1 1k
Voff1 off1drive 0 {vdd}
Roff1 off1drive off1 1k
Von2 on2drive 0 0
Ron2 on2drive on2 1k
Voff2 off2drive 0 {vdd}
Roff2 off2drive off2 1k
Von3 on3drive 0 0
Ron3 on3drive on3 1k
Voff3 off3drive 0 {vdd}
Roff3 off3drive off3 1k
Von4 on4drive 0 0
Ron4 on4drive on4 1k
Voff4 off4drive 0 {vdd}
Roff4 off4drive off4 1k
Von5 on5drive 0 0
Ron5 on5drive on5 1k
Voff5 off5drive 0 {vdd}
Roff5 off5drive off5 1k
Von6 on6drive 0 0
Ron6 on6drive on6 1k
Voff6 off6drive 0 {vdd}
Roff6 off6drive off6 1k
Von7 on7drive 0 0
Ron7 on7drive on7 1k
Voff7 off7drive 0 {vdd}
Roff7 off7drive off7 1k
Von8 on8drive 0 0
Ron8 on8drive on8 1k
Voff8 off8drive 0 {vdd}
Roff8 off8drive off8 1k
Von9 on9drive 0 0
Ron9 on9drive on9 1k
Voff9 off9drive 0 {vdd}
Roff9 off9drive off9 1k
Von10 on10drive 0 0
Ron10 on10drive on10 1k
Voff10 off10drive 0 {vdd}
Roff10 off10drive off10 1k
Von11 on11drive 0 0
Ron11 on11drive on11 1k
Voff11 off11drive 0 {vdd}
Roff11 off11drive off11 1k
Von12 on12drive 0 0
Ron12 on12drive on12 1k
Voff12 off12drive 0 {vdd}
Roff12 off12drive off12 1k
Von13 on13drive 0 0
Ron13 on13drive on13 1k
Voff13 off13drive 0 {vdd}
Roff13 off13drive off13 1k
Von14 on14drive 0 0
Ron14 on14drive on14 1k
Voff14 off14drive 0 {vdd}
Roff14 off14drive off14 1k
Von15 on15drive 0 0
Ron15 on15drive on15 1k
Voff15 off15drive 0 {vdd}
Roff15 off15drive off15 1k
Von16 on16drive 0 0
Ron16 on16drive on16 1k
Voff16 off16drive 0 {vdd}
Roff16 off16drive off16 1k
Von17 on17drive 0 0
Ron17 on17drive on17 1k
Voff17 off17drive 0 {vdd}
Roff17 off17drive off17 1k
Von18 on18drive 0 0
Ron18 on18drive on18 1k
Voff18 off18drive 0 {vdd}
Roff18 off18drive off18 1k
Von19 on19drive 0 0
Ron19 on19drive on19 1k
Voff19 off19drive 0 {vdd}
Roff19 off19drive off19 1k
Von20 on20drive 0 0
Ron20 on20drive on20 1k
Voff20 off20drive 0 {vdd}
Roff20 off20drive off20 1k
Von21 on21drive 0 0
Ron21 on21drive on21 1k
Voff21 off21drive 0 {vdd}
Roff21 off21drive off21 1k
Von22 on22drive 0 0
Ron22 on22drive on22 1k
Voff22 off22drive 0 {vdd}
Roff22 off22drive off22 1k
Von23 on23drive 0 0
Ron23 on23drive on23 1k
Voff23 off23drive 0 {vdd}
Roff23 off23drive off23 1k
Von24 on24drive 0 0
Ron24 on24drive on24 1k
Voff24 off24drive 0 {vdd}
Roff24 off24drive off24 1k
Von25 on25drive 0 0
Ron25 on25drive on25 1k
Voff25 off25drive 0 {vdd}
Roff25 off25drive off25 1k
Von26 on26drive 0 0
Ron26 on26drive on26 1k
Voff26 off26drive 0 {vdd}
Roff26 off26drive off26 1k
Von27 on27drive 0 0
Ron27 on27drive on27 1k
Voff27 off27drive 0 {vdd}
Roff27 off27drive off27 1k
Von28 on28drive 0 0
Ron28 on28drive on28 1k
Voff28 off28drive 0 {vdd}
Roff28 off28drive off28 1k
Von29 on29drive 0 0
Ron29 on29drive on29 1k
Voff29 off29drive 0 {vdd}
Roff29 off29drive off29 1k
Von30 on30drive 0 0
Ron30 on30drive on30 1k
Voff30 off30drive 0 {vdd}
Roff30 off30drive off30 1k
Von31 on31drive 0 0
Ron31 on31drive on31 1k
Voff31 off31drive 0 {vdd}
Roff31 off31drive off31 1k
Von32 on32drive 0 0
Ron32 on32drive on32 1k
Voff32 off32drive 0 {vdd}
Roff32 off32drive off32 1k
Von33 on33drive 0 0
Ron33 on33drive on33 1k
Voff33 off33drive 0 {vdd}
Roff33 off33drive off33 1k
Von34 on34drive 0 0
Ron34 on34drive on34 1k
Voff34 off34drive 0 {vdd}
Roff34 off34drive off34 1k
Von35 on35drive 0 0
Ron35 on35drive on35 1k
Voff35 off35drive 0 {vdd}
Roff35 off35drive off35 1k
Von36 on36drive 0 0
Ron36 on36drive on36 1k
Voff36 off36drive 0 {vdd}
Roff36 off36drive off36 1k
Von37 on37drive 0 0
Ron37 on37drive on37 1k
Voff37 off37drive 0 {vdd}
Roff37 off37drive off37 1k
Von38 on38drive 0 0
Ron38 on38drive on38 1k
Voff38 off38drive 0 {vdd}
Roff38 off38drive off38 1k
Von39 on39drive 0 0
Ron39 on39drive on39 1k
Voff39 off39drive 0 {vdd}
Roff39 off39drive off39 1k
Von40 on40drive 0 0
Ron40 on40drive on40 1k
Voff40 off40drive 0 {vdd}
Roff40 off40drive off40 1k
Von41 on41drive 0 0
Ron41 on41drive on41 1k
Voff41 off41drive 0 {vdd}
Roff41 off41drive off41 1k
Von42 on42drive 0 0
Ron42 on42drive on42 1k
Voff42 off42drive 0 {vdd}
Roff42 off42drive off42 1k

* tank
Xcoil ta tb ct 0 coil
Xwta ta 0 cparasitic c=4f ; tank bus as in spilc_core
Xwtb tb 0 cparasitic c=4f ; tank bus as in spilc_core
Xcore ta tb vb c5 c4 vdda 0 osc_core
Xcoarse ta tb c5 c4 c3 c2 c1 c0 vdd 0 coarse_bank
Xfine ta tb
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13
+ on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27
+ on28 on29 on30 on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41
+ on42
+ off0 off1 off2 off3 off4 off5 off6 off7 off8 off9 off10 off11 off12 off13
+ off14 off15 off16 off17 off18 off19 off20 off21 off22 off23 off24 off25 off26 off27
+ off28 off29 off30 off31 off32 off33 off34 off35 off36 off37 off38 off39 off40 off41
+ off42
+ vdd 0 fine_bank

* divider on the tank
Xdiv ta tb divp divn ibdiv vdda 0 cml_div2

* buffer input stand-in, 20 fF a side
XCbufp divp 0 cap_cmim w=3.6u l=3.6u
XCbufn divn 0 cap_cmim w=3.6u l=3.6u

* differential probe, 1 A into ta and out of tb
Iprobe tb ta dc 0 ac 1

.control
* Keep loop values in the const plot, which every analysis plot can see
setplot const
set appendwrite
let fine_codes = vector(9)
let fine_codes[0] = 0
let fine_codes[1] = 1
let fine_codes[2] = 2
let fine_codes[3] = 4
let fine_codes[4] = 8
let fine_codes[5] = 16
let fine_codes[6] = 32
let fine_codes[7] = 63
let fine_codes[8] = 0
let prop_levels = vector(9) * 0
let prop_levels[8] = 1
let states = 9

* Bank units by kind and by coarse group (0 is the base group): kinds 0 to 2
* are fine bits 0 to 2, kinds 3 to 9 the thermometer units 0 to 6, live when
* fine[5:3] exceeds their number, and kind 10 is prop
compose unit_kinds values 0 1 2 3 4 5 6 7 8 9 10 0 1 2 3 4 5 6 7 8 9 0 1 2 3 4 5 6 7 8 9 10 0 1 2 3 4 5 6 7 8 9 10
compose unit_groups values 0 0 0 0 0 0 0 0 0 0 0 3 3 3 3 3 3 3 3 3 3 4 4 4 4 4 4 4 4 4 4 4 5 5 5 5 5 5 5 5 5 5 5
let unit_count = 43

* Sweep each band in turn
let band = first_band
while band < first_band + bands
  setplot const
  let bit = 0
  while bit < 6
    let level = high * (floor(band / 2^bit) - 2 * floor(band / 2^(bit + 1)))
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end
  let unit = 0
  while unit < unit_count
    alter von$&unit dc = 0
    alter voff$&unit dc = $&high
    let unit = unit + 1
  end

  * Find the band at fine code 0 from one sweep 2.5 MHz apart, which reads the
  * resonance within 0.1 ppm and so serves as the first state; with write 1
  * the sweep takes points instead, and the bench finds the resonance itself
  let sweep_points = 601
  if write = 1
    let sweep_points = points
  end
  ac lin $&sweep_points 3.3e9 4.8e9
  let yim = imag(1/(v(ta)-v(tb)))
  if write = 1
    wrdata zero.txt yim
  end
  let fres = -1
  meas ac fres when yim=0 rise=1
  if fres < 0
    echo error: no resonance between 3.3 and 4.8 GHz
    quit 1
  end
  set coarse_resonance = "$&fres"
  let tag = 100 * band
  let resonance_$&tag = fres
  print resonance_$&tag

  * Drop each analysis once read, because every plot kept slows later ones
  set analysis = $curplot
  setplot const
  destroy $analysis

  * Sweep each unit alone once, whatever the band's coarse bits
  setplot const
  if write = 1 and units = 1 and band = first_band
    let unit = 0
    while unit < unit_count
      setplot const
      alter von$&unit dc = $&high
      alter voff$&unit dc = 0
      ac lin $&points 3.3e9 4.8e9
      let yim = imag(1/(v(ta)-v(tb)))
      wrdata units.txt yim
      set analysis = $curplot
      setplot const
      destroy $analysis
      alter von$&unit dc = 0
      alter voff$&unit dc = $&high
      let unit = unit + 1
    end
  end

  * Sweep each pair of units live together once
  setplot const
  let pair = 0
  while write = 1 and band = first_band and pair < pairs
    setplot const
    let first_unit = pair_a$&pair
    let second_unit = pair_b$&pair
    alter von$&first_unit dc = $&high
    alter voff$&first_unit dc = 0
    alter von$&second_unit dc = $&high
    alter voff$&second_unit dc = 0
    ac lin $&points 3.3e9 4.8e9
    let yim = imag(1/(v(ta)-v(tb)))
    wrdata pairs.txt yim
    set analysis = $curplot
    setplot const
    destroy $analysis
    alter von$&first_unit dc = 0
    alter voff$&first_unit dc = $&high
    alter von$&second_unit dc = 0
    alter voff$&second_unit dc = $&high
    let pair = pair + 1
  end

  * Sweep each check code as the logic decodes it
  setplot const
  let check_count = checks
  if write = 0 or (check_band >= 0 and band <> check_band)
    let check_count = 0
  end
  let check = 0
  while check < check_count
    setplot const
    let code = check$&check
    let fine = floor(code / 2)
    let prop = code - 2 * fine
    let unit = 0
    while unit < unit_count
      let kind = unit_kinds[unit]
      let group = unit_groups[unit]
      let live = prop
      if kind < 3
        let live = floor(fine / 2^kind) - 2 * floor(fine / 2^(kind + 1))
      end
      if kind >= 3 and kind < 10
        let live = 0
        if floor(fine / 8) > kind - 3
          let live = 1
        end
      end
      if group > 0
        let live = live * (floor(band / 2^group) - 2 * floor(band / 2^(group + 1)))
      end
      let on_level = high * live
      let off_level = high - on_level
      alter von$&unit dc = $&on_level
      alter voff$&unit dc = $&off_level
      let unit = unit + 1
    end
    ac lin $&points 3.3e9 4.8e9
    let yim = imag(1/(v(ta)-v(tb)))
    wrdata checks.txt yim
    set analysis = $curplot
    setplot const
    destroy $analysis
    let check = check + 1
  end
  let unit = 0
  while unit < unit_count
    alter von$&unit dc = 0
    alter voff$&unit dc = $&high
    let unit = unit + 1
  end

  * Sweep 21 points 2 MHz apart around each other state's expected resonance
  * The window allows half again the planned 100 ppm a code.
  setplot const
  let last_state = states
  if every_state >= 0 and band <> every_state
    let last_state = 1
  end
  let k = 1
  while k < last_state
    setplot const
    let code = fine_codes[k] + prop_levels[k] / 4
    let unit = 0
    while unit < unit_count
      let kind = unit_kinds[unit]
      let group = unit_groups[unit]
      let live = prop_levels[k]
      if kind < 3
        let live = floor(fine_codes[k] / 2^kind) - 2 * floor(fine_codes[k] / 2^(kind + 1))
      end
      if kind >= 3 and kind < 10
        let live = 0
        if floor(fine_codes[k] / 8) > kind - 3
          let live = 1
        end
      end
      if group > 0
        let live = live * (floor(band / 2^group) - 2 * floor(band / 2^(group + 1)))
      end
      let on_level = high * live
      let off_level = high - on_level
      alter von$&unit dc = $&on_level
      alter voff$&unit dc = $&off_level
      let unit = unit + 1
    end
    let window_low = $coarse_resonance * (1 - 1e-4 * code) - 20e6
    let window_high = window_low + 40e6
    ac lin 21 $&window_low $&window_high
    let yim = imag(1/(v(ta)-v(tb)))
    let fres = -1
    meas ac fres when yim=0 rise=1
    if fres < 0
      echo error: no resonance within 20 MHz of the expected one in state $&k
      quit 1
    end
    let tag = 100 * band + k
    let resonance_$&tag = fres
    print resonance_$&tag
    set analysis = $curplot
    setplot const
    destroy $analysis
    let k = k + 1
  end
  setplot const
  let band = band + 1
end
.endc
.end
