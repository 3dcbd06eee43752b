pulse bench: phase_select into pulse_gen into the injection switch load

* SUPPLIES AND ENABLE
* one source a block, so each power is read apart
vdd vdd 0 {vdd}
vdd_select vdd_select 0 {vdd}
vdd_pulse vdd_pulse 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

* DLL STAND-IN
* Tap k rises 1 ns + k x 2 ns after the start and mid k falls 1 ns after tap k-1, every 20 ns,
* each through 200 ohm.
vtap1 tap1_source 0 pulse(0 {vdd} 3n 60p 60p 9.94n 20n)
rtap1 tap1_source tap1 200
vtap2 tap2_source 0 pulse(0 {vdd} 5n 60p 60p 9.94n 20n)
rtap2 tap2_source tap2 200
vtap3 tap3_source 0 pulse(0 {vdd} 7n 60p 60p 9.94n 20n)
rtap3 tap3_source tap3 200
vtap4 tap4_source 0 pulse(0 {vdd} 9n 60p 60p 9.94n 20n)
rtap4 tap4_source tap4 200
vtap5 tap5_source 0 pulse(0 {vdd} 11n 60p 60p 9.94n 20n)
rtap5 tap5_source tap5 200
vtap6 tap6_source 0 pulse(0 {vdd} 13n 60p 60p 9.94n 20n)
rtap6 tap6_source tap6 200
vtap7 tap7_source 0 pulse(0 {vdd} 15n 60p 60p 9.94n 20n)
rtap7 tap7_source tap7 200
vtap8 tap8_source 0 pulse(0 {vdd} 17n 60p 60p 9.94n 20n)
rtap8 tap8_source tap8 200
vtap9 tap9_source 0 pulse(0 {vdd} 19n 60p 60p 9.94n 20n)
rtap9 tap9_source tap9 200
vtap10 tap10_source 0 pulse(0 {vdd} 21n 60p 60p 9.94n 20n)
rtap10 tap10_source tap10 200
vmid2 mid2_source 0 pulse({vdd} 0 4n 100p 100p 9.9n 20n)
rmid2 mid2_source mid2 200
vmid3 mid3_source 0 pulse({vdd} 0 6n 100p 100p 9.9n 20n)
rmid3 mid3_source mid3 200
vmid4 mid4_source 0 pulse({vdd} 0 8n 100p 100p 9.9n 20n)
rmid4 mid4_source mid4 200
vmid5 mid5_source 0 pulse({vdd} 0 10n 100p 100p 9.9n 20n)
rmid5 mid5_source mid5 200
vmid6 mid6_source 0 pulse({vdd} 0 12n 100p 100p 9.9n 20n)
rmid6 mid6_source mid6 200
vmid7 mid7_source 0 pulse({vdd} 0 14n 100p 100p 9.9n 20n)
rmid7 mid7_source mid7 200
vmid8 mid8_source 0 pulse({vdd} 0 16n 100p 100p 9.9n 20n)
rmid8 mid8_source mid8 200
vmid9 mid9_source 0 pulse({vdd} 0 18n 100p 100p 9.9n 20n)
rmid9 mid9_source mid9 200
vmid10 mid10_source 0 pulse({vdd} 0 20n 100p 100p 9.9n 20n)
rmid10 mid10_source mid10 200
vmid11 mid11_source 0 pulse({vdd} 0 22n 100p 100p 9.9n 20n)
rmid11 mid11_source mid11 200

* MASK
* All ten windows until the write after the reference edge at 21 ns, then windows 3 and 8 only.
* The new mask is retimed at 32 ns, so the train runs from 13 to 32 ns and isolated pulses follow.
vmask0 mask0_source 0 pwl(0 {vdd} 21.2n {vdd} 21.3n 0)
rmask0 mask0_source mask0 1k
vmask1 mask1_source 0 pwl(0 {vdd} 21.2n {vdd} 21.3n 0)
rmask1 mask1_source mask1 1k
vmask2 mask2_source 0 {vdd}
rmask2 mask2_source mask2 1k
vmask3 mask3_source 0 pwl(0 {vdd} 21.2n {vdd} 21.3n 0)
rmask3 mask3_source mask3 1k
vmask4 mask4_source 0 pwl(0 {vdd} 21.2n {vdd} 21.3n 0)
rmask4 mask4_source mask4 1k
vmask5 mask5_source 0 pwl(0 {vdd} 21.2n {vdd} 21.3n 0)
rmask5 mask5_source mask5 1k
vmask6 mask6_source 0 pwl(0 {vdd} 21.2n {vdd} 21.3n 0)
rmask6 mask6_source mask6 1k
vmask7 mask7_source 0 {vdd}
rmask7 mask7_source mask7 1k
vmask8 mask8_source 0 pwl(0 {vdd} 21.2n {vdd} 21.3n 0)
rmask8 mask8_source mask8 1k
vmask9 mask9_source 0 pwl(0 {vdd} 21.2n {vdd} 21.3n 0)
rmask9 mask9_source mask9 1k

* TRIM
* 255 for the train and the first isolated pulses, then 0, 127 and 128, each changed in a quiet gap
vtrim0 trim0_source 0 pwl(0 {vdd} 54n {vdd} 54.1n 0 64n 0 64.1n {vdd} 74n {vdd} 74.1n 0)
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 pwl(0 {vdd} 54n {vdd} 54.1n 0 64n 0 64.1n {vdd} 74n {vdd} 74.1n 0)
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 pwl(0 {vdd} 54n {vdd} 54.1n 0 64n 0 64.1n {vdd} 74n {vdd} 74.1n 0)
rtrim2 trim2_source trim2 1k
vtrim3 trim3_source 0 pwl(0 {vdd} 54n {vdd} 54.1n 0 64n 0 64.1n {vdd} 74n {vdd} 74.1n 0)
rtrim3 trim3_source trim3 1k
vtrim4 trim4_source 0 pwl(0 {vdd} 54n {vdd} 54.1n 0 64n 0 64.1n {vdd} 74n {vdd} 74.1n 0)
rtrim4 trim4_source trim4 1k
vtrim5 trim5_source 0 pwl(0 {vdd} 54n {vdd} 54.1n 0 64n 0 64.1n {vdd} 74n {vdd} 74.1n 0)
rtrim5 trim5_source trim5 1k
vtrim6 trim6_source 0 pwl(0 {vdd} 54n {vdd} 54.1n 0 64n 0 64.1n {vdd} 74n {vdd} 74.1n 0)
rtrim6 trim6_source trim6 1k
vtrim7 trim7_source 0 pwl(0 {vdd} 54n {vdd} 54.1n 0 64n 0 64.1n 0 74n 0 74.1n {vdd})
rtrim7 trim7_source trim7 1k

* DEVICES UNDER TEST
xselect vdd_select 0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 mid2 mid3 mid4 mid5 mid6 mid7 mid8 mid9 mid10 mid11 mask9 mask8 mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0 sel phase_select
xpulse vdd_pulse 0 en sel trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 inj pulse_gen

* INJECTION LOAD
* the real dco at band 16 and fine 64, with its bias and output buffer
xbias vdd 0 en nbias pbias bias
vband4 band4_source 0 {vdd}
rband4 band4_source band4 1k
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vfine6 fine6_source 0 {vdd}
rfine6 fine6_source fine6 1k
vfine5 fine5 0 0
vfine4 fine4 0 0
vfine3 fine3 0 0
vfine2 fine2 0 0
vfine1 fine1 0 0
vfine0 fine0 0 0
xdco vdd 0 pbias en band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 inj ring dco
xbuffer vdd 0 ring clk_out clkbuf
* serializer clock load
cserializer clk_out 0 200f

.option method=trap
.save v(vdd) i(vdd_select) i(vdd_pulse) v(sel) v(inj) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) i(vdd)
.tran 20p 84n

.control
run
let half = v(vdd)[0]/2
let missing = 0

* SELECT PATHS
* windows 6 to 10 open at 13 to 21 ns and windows 1 to 5 at 23 to 31 ns, all enabled
let select_delay = vector(10)
let k = 1
while k <= 10
  if k > 5
    let topen = 1e-9 + 2e-9*k
  else
    let topen = 21e-9 + 2e-9*k
  end
  let tstart = topen - 0.5e-9
  let tsel = -1
  let ttap = -1
  meas tran tsel when v(sel)=$&half rise=1 td=$&tstart
  meas tran ttap when v(tap$&k)=$&half rise=1 td=$&tstart
  if tsel < 0 or ttap < 0
    let missing = missing + 1
  end
  let select_delay[k-1] = tsel - ttap
  let k = k + 1
end
let select_spread_ps = (vecmax(select_delay) - vecmin(select_delay))*1e12

* PULSE CENTRES
* isolated pulses at 47 (trim 255), 57 (0), 67 (127) and 77 ns (128), window 3 inside the train at 27 ns
let centre = vector(5)
let width = vector(5)
let selrise = vector(5)
let opens = vector(5)
let opens[0] = 47e-9
let opens[1] = 57e-9
let opens[2] = 67e-9
let opens[3] = 77e-9
let opens[4] = 27e-9
let j = 0
while j < 5
  let tstart = opens[j] - 0.5e-9
  let tsel = -1
  meas tran tsel when v(sel)=$&half rise=1 td=$&tstart
  let selrise[j] = tsel
  if j < 4
    let tfrom = tsel
  else
    let tfrom = tsel + centre[0] - 0.6e-9
  end
  let tup = -1
  let tdown = -1
  meas tran tup when v(inj)=$&half rise=1 td=$&tfrom
  meas tran tdown when v(inj)=$&half fall=1 td=$&tup
  if tsel < 0 or tup < 0 or tdown < tup
    let missing = missing + 1
  end
  let centre[j] = (tup + tdown)/2 - tsel
  let width[j] = tdown - tup
  let j = j + 1
end
let trim_range_ns = (centre[0] - centre[1])*1e9
let step_128 = (centre[3] - centre[2])*1e12
let trim_lsb_ps = trim_range_ns*1e3/255
if step_128 > trim_lsb_ps
  let trim_lsb_ps = step_128
end
let trim_step_128_ps = step_128
let pulse_width_ps = vecmax(width)*1e12
let pulse_width_min_ps = vecmin(width)*1e12
let train_error_ps = (centre[4] + selrise[4] - 27e-9 - centre[0] - selrise[0] + 47e-9)*1e12
let delay_trim0_ns = centre[1]*1e9
let delay_trim128_ns = centre[3]*1e9

* MASKED WINDOWS
* Every window from 33 to 79 ns other than 37, 47, 57, 67 and 77 ns is masked. A pulse counts
* when sel crosses half supply inside the window, or inj does at the delay of the trim then set.
let mask_glitch = 0
let t = 33e-9
while t < 80e-9
  let open = 0
  let dt = t - 37e-9
  if dt > -1e-10 and dt < 1e-10
    let open = 1
  end
  let dt = t - 47e-9
  if dt > -1e-10 and dt < 1e-10
    let open = 1
  end
  let dt = t - 57e-9
  if dt > -1e-10 and dt < 1e-10
    let open = 1
  end
  let dt = t - 67e-9
  if dt > -1e-10 and dt < 1e-10
    let open = 1
  end
  let dt = t - 77e-9
  if dt > -1e-10 and dt < 1e-10
    let open = 1
  end
  if open = 0
    let tend = t + 1.5e-9
    meas tran selpeak max v(sel) from=$&t to=$&tend
    let delay = centre[0]
    if t > 54e-9
      let delay = centre[1]
    end
    if t > 64e-9
      let delay = centre[2]
    end
    if t > 74e-9
      let delay = centre[3]
    end
    let ifrom = t + delay - 0.4e-9
    let ito = t + delay + 0.6e-9
    if ito > 84e-9
      let ito = 84e-9
    end
    meas tran injpeak max v(inj) from=$&ifrom to=$&ito
    if selpeak > half or injpeak > half
      let mask_glitch = mask_glitch + 1
    end
  end
  let t = t + 2e-9
end

* POWER
* all-phase train at trim 255
meas tran select_supply avg i(vdd_select) from=13e-9 to=33e-9
meas tran pulse_supply avg i(vdd_pulse) from=13e-9 to=33e-9
let select_power_mw = -select_supply*v(vdd)[0]*1e3
let pulse_power_mw = -pulse_supply*v(vdd)[0]*1e3

if missing = 0
  print trim_range_ns trim_lsb_ps pulse_width_ps pulse_width_min_ps train_error_ps
  print trim_step_128_ps select_spread_ps mask_glitch delay_trim0_ns delay_trim128_ns select_power_mw pulse_power_mw
else
  echo "pulse bench: $&missing edges not found"
end
shell python3 -m telsil.cputime
.endc

.end
