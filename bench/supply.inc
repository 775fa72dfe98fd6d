* supply, reference and trim code 4
vdd vdd 0 {vdd}
iref vdd iref 20u
rtrim2 trim2 vdd 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* pads and ESD
cpadp outp 0 1p
cpadn outn 0 1p

* driver enabled
ren en vdd 10k
