* ---------------------------------------------------------------------------
* rx_sampler_coupled.spice    stand-in sampler with resistive vref coupling
* ---------------------------------------------------------------------------

* Test fixture only. vref is coupled to inp through standin_rcouple and
* pulled to vdd and to vss through standin_rup and standin_rdown, so the
* vref deviation for each pad level follows from the divider.

.subckt rx_sampler inp vref clk cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd vss

Rcouple  inp  vref  {standin_rcouple}
Rup      vref vdd   {standin_rup}
Rdown    vref vss   {standin_rdown}

* outputs held low
Rq       q    vss   1meg
Rqb      qb   vss   1meg

.ends rx_sampler
