* ---------------------------------------------------------------------------
* tx_driver.spice    stand-in driver with known side resistances
* ---------------------------------------------------------------------------

* Test fixture only. Each side is an ideal switch behind a plain resistor of
* standin_rpu or standin_rpd ohm. The switch nodes keep the names dp and dn
* because the deck probes them. The input carries standin_cin, and an
* internal node of standin_cown is charged from vdd on every rising input.

.subckt tx_driver in pad vdd vss

.model swon  sw vt=0.9  vh=0.05 ron=1m roff=1e12
.model swoff sw vt=-0.9 vh=0.05 ron=1m roff=1e12

* input load
Cin  in   vss {standin_cin}

* pull-up, on with in high
Sup  vdd  dp   in   vss swon
Rup  dp   pad  {standin_rpu}

* pull-down, on with in low
Sdn  dn   vss  vss  in  swoff
Rdn  dn   pad  {standin_rpd}

* internal load
Sown vdd  own  in   vss swon
Sofn own  vss  vss  in  swoff
Rown own  ownc 100
Cown ownc vss  {standin_cown}

.ends tx_driver
