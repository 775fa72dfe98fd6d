* md_cmfb common-mode feedback

.subckt md_cmfb vdd vss outp outn trim2 trim1 trim0 vcmc vbn vbp

* outp pair at the rated 0.6 um, wide for tail headroom and a low lag at 50 MHz
xm1 sensed outp sp vss sg13_hv_nmos w=24u l=0.6u ng=4
xm2 refd vref rp vss sg13_hv_nmos w=24u l=0.6u ng=4
* 11.4 kOhm degeneration for +-0.6 V range
xr1 sp rp vss rppd w=1u l=44u
* split tails, 50 uA each on vbn
xm3 sp vbn vss vss sg13_hv_nmos w=40u l=2u ng=5
xm4 rp vbn vss vss sg13_hv_nmos w=40u l=2u ng=5

* outn pair, sized as the outp pair
xm5 sensed outn sn vss sg13_hv_nmos w=24u l=0.6u ng=4
xm6 refd vref rn vss sg13_hv_nmos w=24u l=0.6u ng=4
xr2 sn rn vss rppd w=1u l=44u
xm7 sn vbn vss vss sg13_hv_nmos w=40u l=2u ng=5
xm8 rn vbn vss vss sg13_hv_nmos w=40u l=2u ng=5

* Series devices on the pair drains, gates at vdd. When en falls while an open
* output is clipped at vss, the stopped sense diode lets sense rise to vdd over
* the sense device whose gate sits on that output, so its drain stops a threshold
* below vdd. The reference side has its twin, so the pairs keep equal drain levels.
* Both at the rated 0.6 um, and wide for a low lag at 50 MHz.
xmsc sense vdd sensed vss sg13_hv_nmos w=48u l=0.6u ng=8
xmrc ref vdd refd vss sg13_hv_nmos w=48u l=0.6u ng=8

* reference load, four 25 uA units, short L for a high pole
xm10 ref ref vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xm11 ref ref vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xm12 ref ref vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xm13 ref ref vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1

* Three quarters of the reference current is mirrored into the sense node, so the
* sense diode carries 25 uA at balance and 1.75 times the sense change.
xm14 sense ref vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xm15 sense ref vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xm16 sense ref vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1

* sense diode, one unit
xm17 sense sense vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1


* copy into vcmc, two units for 50 uA
xm18 vcmc1 sense vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
xm19 vcmc1 sense vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1
* Gate at vss, so that the stopped copy's drain stops a threshold above vss
* while vcmc falls to vss in power-down. Wide, to keep its pole far above the loop.
xm18c vcmc vss vcmc1 vdd sg13_hv_pmos w=16u l=0.5u ng=2

* vcmc diode, same size as one injection device
xm20 vcmc vcmc vss vss sg13_hv_nmos w=16u l=1u ng=2

* reference string, 160 units of 3.55 kOhm and 10 um2 each
xr100 foot s1 vss rhigh w=2u l=5u
xr101 s1 s2 vss rhigh w=2u l=5u
xr102 s2 s3 vss rhigh w=2u l=5u
xr103 s3 s4 vss rhigh w=2u l=5u
xr104 s4 s5 vss rhigh w=2u l=5u
xr105 s5 s6 vss rhigh w=2u l=5u
xr106 s6 s7 vss rhigh w=2u l=5u
xr107 s7 s8 vss rhigh w=2u l=5u
xr108 s8 s9 vss rhigh w=2u l=5u
xr109 s9 s10 vss rhigh w=2u l=5u
xr110 s10 s11 vss rhigh w=2u l=5u
xr111 s11 s12 vss rhigh w=2u l=5u
xr112 s12 s13 vss rhigh w=2u l=5u
xr113 s13 s14 vss rhigh w=2u l=5u
xr114 s14 s15 vss rhigh w=2u l=5u
xr115 s15 s16 vss rhigh w=2u l=5u
xr116 s16 s17 vss rhigh w=2u l=5u
xr117 s17 s18 vss rhigh w=2u l=5u
xr118 s18 s19 vss rhigh w=2u l=5u
xr119 s19 s20 vss rhigh w=2u l=5u
xr120 s20 s21 vss rhigh w=2u l=5u
xr121 s21 s22 vss rhigh w=2u l=5u
xr122 s22 s23 vss rhigh w=2u l=5u
xr123 s23 s24 vss rhigh w=2u l=5u
xr124 s24 s25 vss rhigh w=2u l=5u
xr125 s25 s26 vss rhigh w=2u l=5u
xr126 s26 s27 vss rhigh w=2u l=5u
xr127 s27 s28 vss rhigh w=2u l=5u
xr128 s28 s29 vss rhigh w=2u l=5u
xr129 s29 s30 vss rhigh w=2u l=5u
xr130 s30 s31 vss rhigh w=2u l=5u
xr131 s31 s32 vss rhigh w=2u l=5u
xr132 s32 s33 vss rhigh w=2u l=5u
xr133 s33 s34 vss rhigh w=2u l=5u
xr134 s34 s35 vss rhigh w=2u l=5u
xr135 s35 s36 vss rhigh w=2u l=5u
xr136 s36 s37 vss rhigh w=2u l=5u
xr137 s37 s38 vss rhigh w=2u l=5u
xr138 s38 s39 vss rhigh w=2u l=5u
xr139 s39 s40 vss rhigh w=2u l=5u
xr140 s40 s41 vss rhigh w=2u l=5u
xr141 s41 s42 vss rhigh w=2u l=5u
xr142 s42 s43 vss rhigh w=2u l=5u
xr143 s43 s44 vss rhigh w=2u l=5u
xr144 s44 s45 vss rhigh w=2u l=5u
xr145 s45 s46 vss rhigh w=2u l=5u
xr146 s46 s47 vss rhigh w=2u l=5u
xr147 s47 s48 vss rhigh w=2u l=5u
xr148 s48 s49 vss rhigh w=2u l=5u
xr149 s49 s50 vss rhigh w=2u l=5u
xr150 s50 s51 vss rhigh w=2u l=5u
xr151 s51 s52 vss rhigh w=2u l=5u
xr152 s52 s53 vss rhigh w=2u l=5u
xr153 s53 s54 vss rhigh w=2u l=5u
xr154 s54 s55 vss rhigh w=2u l=5u
xr155 s55 s56 vss rhigh w=2u l=5u
xr156 s56 s57 vss rhigh w=2u l=5u
xr157 s57 s58 vss rhigh w=2u l=5u
xr158 s58 s59 vss rhigh w=2u l=5u
xr159 s59 s60 vss rhigh w=2u l=5u
xr160 s60 s61 vss rhigh w=2u l=5u
xr161 s61 s62 vss rhigh w=2u l=5u
xr162 s62 s63 vss rhigh w=2u l=5u
xr163 s63 s64 vss rhigh w=2u l=5u
xr164 s64 s65 vss rhigh w=2u l=5u
xr165 s65 s66 vss rhigh w=2u l=5u
xr166 s66 s67 vss rhigh w=2u l=5u
xr167 s67 s68 vss rhigh w=2u l=5u
xr168 s68 s69 vss rhigh w=2u l=5u
xr169 s69 s70 vss rhigh w=2u l=5u
xr170 s70 s71 vss rhigh w=2u l=5u
xr171 s71 s72 vss rhigh w=2u l=5u
xr172 s72 s73 vss rhigh w=2u l=5u
xr173 s73 s74 vss rhigh w=2u l=5u
xr174 s74 s75 vss rhigh w=2u l=5u
xr175 s75 tap0 vss rhigh w=2u l=5u
xr176 tap0 tap1 vss rhigh w=2u l=5u
xr177 tap1 tap2 vss rhigh w=2u l=5u
xr178 tap2 tap3 vss rhigh w=2u l=5u
xr179 tap3 tap4 vss rhigh w=2u l=5u
xr180 tap4 tap5 vss rhigh w=2u l=5u
xr181 tap5 tap6 vss rhigh w=2u l=5u
xr182 tap6 tap7 vss rhigh w=2u l=5u
xr183 tap7 s84 vss rhigh w=2u l=5u
xr184 s84 s85 vss rhigh w=2u l=5u
xr185 s85 s86 vss rhigh w=2u l=5u
xr186 s86 s87 vss rhigh w=2u l=5u
xr187 s87 s88 vss rhigh w=2u l=5u
xr188 s88 s89 vss rhigh w=2u l=5u
xr189 s89 s90 vss rhigh w=2u l=5u
xr190 s90 s91 vss rhigh w=2u l=5u
xr191 s91 s92 vss rhigh w=2u l=5u
xr192 s92 s93 vss rhigh w=2u l=5u
xr193 s93 s94 vss rhigh w=2u l=5u
xr194 s94 s95 vss rhigh w=2u l=5u
xr195 s95 s96 vss rhigh w=2u l=5u
xr196 s96 s97 vss rhigh w=2u l=5u
xr197 s97 s98 vss rhigh w=2u l=5u
xr198 s98 s99 vss rhigh w=2u l=5u
xr199 s99 s100 vss rhigh w=2u l=5u
xr200 s100 s101 vss rhigh w=2u l=5u
xr201 s101 s102 vss rhigh w=2u l=5u
xr202 s102 s103 vss rhigh w=2u l=5u
xr203 s103 s104 vss rhigh w=2u l=5u
xr204 s104 s105 vss rhigh w=2u l=5u
xr205 s105 s106 vss rhigh w=2u l=5u
xr206 s106 s107 vss rhigh w=2u l=5u
xr207 s107 s108 vss rhigh w=2u l=5u
xr208 s108 s109 vss rhigh w=2u l=5u
xr209 s109 s110 vss rhigh w=2u l=5u
xr210 s110 s111 vss rhigh w=2u l=5u
xr211 s111 s112 vss rhigh w=2u l=5u
xr212 s112 s113 vss rhigh w=2u l=5u
xr213 s113 s114 vss rhigh w=2u l=5u
xr214 s114 s115 vss rhigh w=2u l=5u
xr215 s115 s116 vss rhigh w=2u l=5u
xr216 s116 s117 vss rhigh w=2u l=5u
xr217 s117 s118 vss rhigh w=2u l=5u
xr218 s118 s119 vss rhigh w=2u l=5u
xr219 s119 s120 vss rhigh w=2u l=5u
xr220 s120 s121 vss rhigh w=2u l=5u
xr221 s121 s122 vss rhigh w=2u l=5u
xr222 s122 s123 vss rhigh w=2u l=5u
xr223 s123 s124 vss rhigh w=2u l=5u
xr224 s124 s125 vss rhigh w=2u l=5u
xr225 s125 s126 vss rhigh w=2u l=5u
xr226 s126 s127 vss rhigh w=2u l=5u
xr227 s127 s128 vss rhigh w=2u l=5u
xr228 s128 s129 vss rhigh w=2u l=5u
xr229 s129 s130 vss rhigh w=2u l=5u
xr230 s130 s131 vss rhigh w=2u l=5u
xr231 s131 s132 vss rhigh w=2u l=5u
xr232 s132 s133 vss rhigh w=2u l=5u
xr233 s133 s134 vss rhigh w=2u l=5u
xr234 s134 s135 vss rhigh w=2u l=5u
xr235 s135 s136 vss rhigh w=2u l=5u
xr236 s136 s137 vss rhigh w=2u l=5u
xr237 s137 s138 vss rhigh w=2u l=5u
xr238 s138 s139 vss rhigh w=2u l=5u
xr239 s139 s140 vss rhigh w=2u l=5u
xr240 s140 s141 vss rhigh w=2u l=5u
xr241 s141 s142 vss rhigh w=2u l=5u
xr242 s142 s143 vss rhigh w=2u l=5u
xr243 s143 s144 vss rhigh w=2u l=5u
xr244 s144 s145 vss rhigh w=2u l=5u
xr245 s145 s146 vss rhigh w=2u l=5u
xr246 s146 s147 vss rhigh w=2u l=5u
xr247 s147 s148 vss rhigh w=2u l=5u
xr248 s148 s149 vss rhigh w=2u l=5u
xr249 s149 s150 vss rhigh w=2u l=5u
xr250 s150 s151 vss rhigh w=2u l=5u
xr251 s151 s152 vss rhigh w=2u l=5u
xr252 s152 s153 vss rhigh w=2u l=5u
xr253 s153 s154 vss rhigh w=2u l=5u
xr254 s154 s155 vss rhigh w=2u l=5u
xr255 s155 s156 vss rhigh w=2u l=5u
xr256 s156 s157 vss rhigh w=2u l=5u
xr257 s157 s158 vss rhigh w=2u l=5u
xr258 s158 s159 vss rhigh w=2u l=5u
xr259 s159 head vss rhigh w=2u l=5u

* String switches on the bias lines, so the string opens when they go. Both have
* the rated length for a 3.3 V gate, and each drops under 20 mV at every corner.
xmhead head vbp vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4
xmfoot foot vbn vss vss sg13_hv_nmos w=16u l=0.6u ng=2

* String keeper, eight stacked PMOS diodes in their own wells with the middle on
* tap4. It holds the open string near VDD/2, so that no trim switch faces a rail.
* The diodes are wide because the head switch, on vbp, stops after the foot when
* en falls, and the stack must take that current within 1.5 V of mid-supply.
xmk0 k1 k1 vdd vdd sg13_hv_pmos w=4u l=1u ng=1
xmk1 k2 k2 k1 k1 sg13_hv_pmos w=4u l=1u ng=1
xmk2 k3 k3 k2 k2 sg13_hv_pmos w=4u l=1u ng=1
xmk3 tap4 tap4 k3 k3 sg13_hv_pmos w=4u l=1u ng=1
xmk4 k5 k5 tap4 tap4 sg13_hv_pmos w=4u l=1u ng=1
xmk5 k6 k6 k5 k5 sg13_hv_pmos w=4u l=1u ng=1
xmk6 k7 k7 k6 k6 sg13_hv_pmos w=4u l=1u ng=1
xmk7 vss vss k7 k7 sg13_hv_pmos w=4u l=1u ng=1

* Output keepers, a stack of long PMOS diodes on each output, so that a floating
* output stays near VDD/2 in power-down while an output held at 0.9 V or
* VDD - 0.9 V draws a few nA. The lower half is four times longer because the
* stopped NMOS mirrors already leak towards vss.
xmp0 p1 p1 vdd vdd sg13_hv_pmos w=0.5u l=40u ng=1
xmp1 p2 p2 p1 p1 sg13_hv_pmos w=0.5u l=40u ng=1
xmp2 p3 p3 p2 p2 sg13_hv_pmos w=0.5u l=40u ng=1
xmp3 outp outp p3 p3 sg13_hv_pmos w=0.5u l=40u ng=1
xmp4 p5 p5 outp outp sg13_hv_pmos w=0.5u l=160u ng=1
xmp5 p6 p6 p5 p5 sg13_hv_pmos w=0.5u l=160u ng=1
xmp6 p7 p7 p6 p6 sg13_hv_pmos w=0.5u l=160u ng=1
xmp7 vss vss p7 p7 sg13_hv_pmos w=0.5u l=160u ng=1
xmn0 n1 n1 vdd vdd sg13_hv_pmos w=0.5u l=40u ng=1
xmn1 n2 n2 n1 n1 sg13_hv_pmos w=0.5u l=40u ng=1
xmn2 n3 n3 n2 n2 sg13_hv_pmos w=0.5u l=40u ng=1
xmn3 outn outn n3 n3 sg13_hv_pmos w=0.5u l=40u ng=1
xmn4 n5 n5 outn outn sg13_hv_pmos w=0.5u l=160u ng=1
xmn5 n6 n6 n5 n5 sg13_hv_pmos w=0.5u l=160u ng=1
xmn6 n7 n7 n6 n6 sg13_hv_pmos w=0.5u l=160u ng=1
xmn7 vss vss n7 n7 sg13_hv_pmos w=0.5u l=160u ng=1

* trim0 level, NMOS passes the odd tap, PMOS the even tap
* L of 0.6 um and 0.5 um because the gates swing rail to rail
xm300 tap1 trim0 sel0 vss sg13_hv_nmos w=2u l=0.6u
xm301 tap0 trim0 sel0 vdd sg13_hv_pmos w=2u l=0.5u
xm302 tap3 trim0 sel1 vss sg13_hv_nmos w=2u l=0.6u
xm303 tap2 trim0 sel1 vdd sg13_hv_pmos w=2u l=0.5u
xm304 tap5 trim0 sel2 vss sg13_hv_nmos w=2u l=0.6u
xm305 tap4 trim0 sel2 vdd sg13_hv_pmos w=2u l=0.5u
xm306 tap7 trim0 sel3 vss sg13_hv_nmos w=2u l=0.6u
xm307 tap6 trim0 sel3 vdd sg13_hv_pmos w=2u l=0.5u

* trim1 and trim2 levels
xm308 sel1 trim1 sel4 vss sg13_hv_nmos w=2u l=0.6u
xm309 sel0 trim1 sel4 vdd sg13_hv_pmos w=2u l=0.5u
xm310 sel3 trim1 sel5 vss sg13_hv_nmos w=2u l=0.6u
xm311 sel2 trim1 sel5 vdd sg13_hv_pmos w=2u l=0.5u
xm312 sel5 trim2 vref vss sg13_hv_nmos w=2u l=0.6u
xm313 sel4 trim2 vref vdd sg13_hv_pmos w=2u l=0.5u

.ends md_cmfb
