mallard-drive sine source guard bench

* supplies, vsh from its stand-in level, one vsh source for each guard
.param vsh={vdd*4/3-1.6}
.csparam vsh={vdd*4/3-1.6}
vdd vdd 0 {vdd}
vsh1 vsh1 0 {vsh}
vsh2 vsh2 0 {vsh}
vsh3 vsh3 0 {vsh}

* vbn from the diode that md_sine holds, on its own supply
vbs bs 0 {vdd}
ibn bs vbn 2u
xmbn vbn vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1

* en high throughout for the first two guards, falling at 50 us for the third
ven1 en1 0 {vdd}
ven3 en3 0 pwl(0 {vdd} 50u {vdd} 50.001u 0)

* tick toggling every 1 us for 20 us, then one edge 200 us after the last
vt1 tick1 0 pwl(0 0 1u 0 1.001u {vsh} 2u {vsh} 2.001u 0 3u 0
+ 3.001u {vsh} 4u {vsh} 4.001u 0 5u 0 5.001u {vsh} 6u {vsh}
+ 6.001u 0 7u 0 7.001u {vsh} 8u {vsh} 8.001u 0 9u 0
+ 9.001u {vsh} 10u {vsh} 10.001u 0 11u 0 11.001u {vsh} 12u {vsh}
+ 12.001u 0 13u 0 13.001u {vsh} 14u {vsh} 14.001u 0 15u 0
+ 15.001u {vsh} 16u {vsh} 16.001u 0 17u 0 17.001u {vsh} 18u {vsh}
+ 18.001u 0 19u 0 19.001u {vsh} 20u {vsh} 20.001u 0 220u 0
+ 220.001u {vsh})

* tick at the slowest clock, a toggle every 31.25 us
vt2 tick2 0 pwl(0 0 1u 0 1.001u {vsh} 32.25u {vsh} 32.251u 0 63.5u 0
+ 63.501u {vsh} 94.75u {vsh} 94.751u 0 126u 0 126.001u {vsh} 157.25u {vsh}
+ 157.251u 0 188.5u 0 188.501u {vsh} 219.75u {vsh} 219.751u 0 251u 0
+ 251.001u {vsh} 282.25u {vsh} 282.251u 0)

* tick every 1 us for 60 us, across the fall of en
vt3 tick3 0 pwl(0 0 1u 0 1.001u {vsh} 2u {vsh} 2.001u 0 3u 0
+ 3.001u {vsh} 4u {vsh} 4.001u 0 5u 0 5.001u {vsh} 6u {vsh}
+ 6.001u 0 7u 0 7.001u {vsh} 8u {vsh} 8.001u 0 9u 0
+ 9.001u {vsh} 10u {vsh} 10.001u 0 11u 0 11.001u {vsh} 12u {vsh}
+ 12.001u 0 13u 0 13.001u {vsh} 14u {vsh} 14.001u 0 15u 0
+ 15.001u {vsh} 16u {vsh} 16.001u 0 17u 0 17.001u {vsh} 18u {vsh}
+ 18.001u 0 19u 0 19.001u {vsh} 20u {vsh} 20.001u 0 21u 0
+ 21.001u {vsh} 22u {vsh} 22.001u 0 23u 0 23.001u {vsh} 24u {vsh}
+ 24.001u 0 25u 0 25.001u {vsh} 26u {vsh} 26.001u 0 27u 0
+ 27.001u {vsh} 28u {vsh} 28.001u 0 29u 0 29.001u {vsh} 30u {vsh}
+ 30.001u 0 31u 0 31.001u {vsh} 32u {vsh} 32.001u 0 33u 0
+ 33.001u {vsh} 34u {vsh} 34.001u 0 35u 0 35.001u {vsh} 36u {vsh}
+ 36.001u 0 37u 0 37.001u {vsh} 38u {vsh} 38.001u 0 39u 0
+ 39.001u {vsh} 40u {vsh} 40.001u 0 41u 0 41.001u {vsh} 42u {vsh}
+ 42.001u 0 43u 0 43.001u {vsh} 44u {vsh} 44.001u 0 45u 0
+ 45.001u {vsh} 46u {vsh} 46.001u 0 47u 0 47.001u {vsh} 48u {vsh}
+ 48.001u 0 49u 0 49.001u {vsh} 50u {vsh} 50.001u 0 51u 0
+ 51.001u {vsh} 52u {vsh} 52.001u 0 53u 0 53.001u {vsh} 54u {vsh}
+ 54.001u 0 55u 0 55.001u {vsh} 56u {vsh} 56.001u 0 57u 0
+ 57.001u {vsh} 58u {vsh} 58.001u 0 59u 0 59.001u {vsh} 60u {vsh}
+ 60.001u 0)

xg1 vdd 0 vsh1 en1 tick1 park1 vbn md_guard
xg2 vdd 0 vsh2 en1 tick2 park2 vbn md_guard
xg3 vdd 0 vsh3 en3 tick3 park3 vbn md_guard

* load of 17 shifters' park inputs on each park_n
cpark1 park1 0 0.5p
cpark2 park2 0 0.5p
cpark3 park3 0 0.5p

.control
set num_threads=1
save v(tick1) v(park1) v(park2) v(park3) i(vsh1) i(vsh2) i(vsh3) i(ven1) i(ven3) i(vdd)
tran 10n 300u 0 50n

* time-out after the last of the fast edges, and release by the next edge
let half = vsh/2
meas tran park_fall when v(park1)=half fall=last from=20u to=219u
let timeout_us = (park_fall - 20u)*1e6
meas tran park_rise when v(park1)=half rise=last from=220u to=300u
let release_us = (park_rise - 220u)*1e6
print timeout_us release_us

* park_n while the fast tick runs, from the first edge's release on
meas tran run_low min v(park1) from=5u to=20u
let park_run_v = run_low

* no park at the slowest clock
meas tran slow_low min v(park2) from=5u to=300u
let false_park = slow_low lt half
print park_run_v false_park

* park by en low, with tick still running
meas tran en_fall when v(park3)=half fall=last from=50u to=60u
let en_park_us = (en_fall - 50u)*1e6
print en_park_us

* supply current of one guard, running and with en low, half of ven1 as it feeds two
meas tran run_vsh avg i(vsh1) from=5u to=20u
meas tran run_en avg i(ven1) from=5u to=20u
let idd_run_ua = -(run_vsh + run_en/2)*1e6
meas tran pd_vsh avg i(vsh3) from=250u to=300u
meas tran pd_en avg i(ven3) from=250u to=300u
let idd_pd_na = -(pd_vsh + pd_en)*1e9
print idd_run_ua idd_pd_na
.endc
.end
