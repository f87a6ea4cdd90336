* NMOS sink compliance against device choice

* Each family has a diode fed with the unit current and two copies of it, one with 100 mV
* on its drain and one with 200 mV; the figure is the first copy's current over the second's.
* The loops below try every length and unit current named in the bottom-mirror attempts and
* print the best ratio of each family, so that the row's three records rest on one run.

vsupply vdd 0 {vdd}

* attempt 1: nfet_01v8, 8 um fingers
.param lnom = 8 inom = 62n
inom vdd gn {inom}
xdn gn gn 0 0 sky130_fd_pr__nfet_01v8 w=8 l={lnom}
xn100 dn100 gn 0 0 sky130_fd_pr__nfet_01v8 w=8 l={lnom}
xn200 dn200 gn 0 0 sky130_fd_pr__nfet_01v8 w=8 l={lnom}
vn100 dn100 0 0.1
vn200 dn200 0 0.2

* attempt 2: nfet_01v8_lvt, 8 um fingers
.param llvt = 4 ilvt = 62n
ilvt vdd gl {ilvt}
xdl gl gl 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l={llvt}
xl100 dl100 gl 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l={llvt}
xl200 dl200 gl 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l={llvt}
vl100 dl100 0 0.1
vl200 dl200 0 0.2

* attempt 3: nfet_g5v0d10v5, the thick-oxide device, 8 and 32 um wide, 4 and 8 um long
.param wthick = 8 lthick = 8 ithick = 62n
ithick vdd gg {ithick}
xdg gg gg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wthick} l={lthick}
xg100 dg100 gg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wthick} l={lthick}
xg200 dg200 gg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wthick} l={lthick}
vg100 dg100 0 0.1
vg200 dg200 0 0.2

.control
set num_threads=1

let best_nfet = 0
foreach l 2 4 8 16
  foreach i 31n 62n 125n
    alterparam lnom = $l
    alterparam inom = $i
    reset
    op
    let r = 100 * i(vn100) / i(vn200)
    echo "nfet_01v8 8/$l at $i: $&r %"
    if r > best_nfet
      let best_nfet = r
    end
    destroy all
  end
end

let best_lvt = 0
foreach l 2 4 8
  foreach i 31n 62n 125n
    alterparam llvt = $l
    alterparam ilvt = $i
    reset
    op
    let r = 100 * i(vl100) / i(vl200)
    echo "nfet_01v8_lvt 8/$l at $i: $&r %"
    if r > best_lvt
      let best_lvt = r
    end
    destroy all
  end
end

let best_g5v0 = 0
foreach w 8 32
  foreach l 4 8
    foreach i 31n 125n
      alterparam wthick = $w
      alterparam lthick = $l
      alterparam ithick = $i
      reset
      op
      let r = 100 * i(vg100) / i(vg200)
      echo "nfet_g5v0d10v5 $w/$l at $i: $&r %"
      if r > best_g5v0
        let best_g5v0 = r
      end
      destroy all
    end
  end
end

echo "best_nfet_pct = $&best_nfet"
echo "best_lvt_pct = $&best_lvt"
echo "best_g5v0_pct = $&best_g5v0"
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
