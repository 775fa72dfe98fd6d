* mallard_drive excitation current driver

.include md_bias.spice
.include md_input.spice
.include md_mirror_p.spice
.include md_mirror_n.spice
.include md_cmfb.spice

.subckt mallard_drive vdd vss inp inn outp outn iref trim2 trim1 trim0 en

* bias
xbias vdd vss iref en vbn vbp md_bias

* input pair, branch A on inp, branch B on inn
xinput vss inp inn da db vbn md_input

* PMOS mirrors source into the own-side output
xmpa vdd vss da outp copya vbn md_mirror_p
xmpb vdd vss db outn copyb vbn md_mirror_p

* NMOS mirrors sink from the other-side output
xmna vdd vss copya outn vbp vcmc md_mirror_n
xmnb vdd vss copyb outp vbp vcmc md_mirror_n

* common-mode feedback
xcmfb vdd vss outp outn trim2 trim1 trim0 vcmc vbn vbp md_cmfb

.ends mallard_drive
