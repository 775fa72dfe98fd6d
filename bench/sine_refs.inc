* references of the sine source on their own supply, so that i(vdd) is the chain's alone
vrefs refs 0 {vdd}
iref refs iref 20u
irefs refs irefs 20u
