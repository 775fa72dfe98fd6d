* supplies and trim code 4 of the sine source, en and the references left to the deck
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

rtrim2 trim2 vdd 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* pads and ESD
cpadp outp 0 1p
cpadn outn 0 1p
