* mallard_drive wire load estimates
* Only the schematic runs add these lines to the top cell, so LVS and the
* extracted macro never see them.
xcw0 outp vss cparasitic c=40f
xcw1 outn vss cparasitic c=40f
xcw2 copya vss cparasitic c=30f
xcw3 copyb vss cparasitic c=30f
xcw4 vcmc vss cparasitic c=40f
