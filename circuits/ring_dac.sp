* ==============================================================================
* ring_dac.sp   Segmented PMOS current DAC feeding the ring
* ==============================================================================
.subckt ring_dac lsb0n lsb1n lsb2n lsb3n
+ unit0n unit1n unit2n unit3n unit4n unit5n unit6n unit7n
+ unit8n unit9n unit10n unit11n unit12n unit13n unit14n
+ lsb0 lsb1 lsb2 lsb3
+ unit0 unit1 unit2 unit3 unit4 unit5 unit6 unit7
+ unit8 unit9 unit10 unit11 unit12 unit13 unit14
+ nref vring vdd vss

* ------------------------------------------------------------------------------
* Floor bias
* ------------------------------------------------------------------------------
Nmir   pbias     nref       vss    vss    nmos_lvt   nfin=4     l=20n   $ 40 uA, copy of the reference
Npd    pbias     pbias      vdd    vdd    pmos_lvt   nfin=91    l=20n   $ 0.44 uA a fin into the floor

* ------------------------------------------------------------------------------
* Floor current
* ------------------------------------------------------------------------------
* The floor is 1700 fins at 0.44 uA, so one LSB is 0.054% of the current at
* code 0 at tt. It drains straight into vring. The always-on switch that
* used to sit in series only matched the drop of a cell switch, which the
* steered cells no longer need.
Npf    vring     pbias      vdd    vdd    pmos_lvt   nfin=1700  l=20n

* ------------------------------------------------------------------------------
* Cell bias
* ------------------------------------------------------------------------------
* The cells run at about 7 nA a fin, 64 fins an LSB, so an LSB averages the
* threshold mismatch of 64 fins (about 4% current sigma). sram fins keep
* their drain in saturation at ff_hot where lvt fins at that current would
* not, because their higher threshold puts pbias_dac lower.
*
* Every cell node follows vring, the off cells' through the dummy node, so a
* band change or a jump of many codes still pulls pbias_dac through the
* cells' drain capacitance. The mirror runs at 160 uA, half the old DAC's.
* At 40 uA the ring still read about 150 ppm off at the end of such
* segments, so every band and jump segment of a table run would have had to
* grow by 0.2 to 0.6 ns. The diode keeps 6600 fins for each 40 uA, which
* holds the LSB at 0.42 uA at tt.
Nmird  pbias_dac nref       vss    vss    nmos_lvt   nfin=16    l=20n   $ 160 uA, 4 x the reference
Npdd   pbias_dac pbias_dac  vdd    vdd    pmos_sram  nfin=26400 l=20n   $ 4 x 6600 fins, 0.42 uA an LSB of 64 fins

* ------------------------------------------------------------------------------
* Binary lower segment, 1 to 8 LSB
* ------------------------------------------------------------------------------
* Each cell steers its current into vring (lsbJn low) or into the dummy node
* (lsbJ low). Both switches of a pair are alike, so the cell node sits one
* equal drop above whichever node takes the current and does not move when
* the cell steers. Every switch carries about 0.85 uA a fin (bit 0 half
* that), so every branch drops about the same voltage.
Nl0    sl0       pbias_dac  vdd    vdd    pmos_sram  nfin=64    l=20n
Nsl0   vring     lsb0n      sl0    vdd    pmos_lvt   nfin=1     l=20n
Ndl0   dummy     lsb0       sl0    vdd    pmos_lvt   nfin=1     l=20n
Nl1    sl1       pbias_dac  vdd    vdd    pmos_sram  nfin=128   l=20n
Nsl1   vring     lsb1n      sl1    vdd    pmos_lvt   nfin=1     l=20n
Ndl1   dummy     lsb1       sl1    vdd    pmos_lvt   nfin=1     l=20n
Nl2    sl2       pbias_dac  vdd    vdd    pmos_sram  nfin=256   l=20n
Nsl2   vring     lsb2n      sl2    vdd    pmos_lvt   nfin=2     l=20n
Ndl2   dummy     lsb2       sl2    vdd    pmos_lvt   nfin=2     l=20n
Nl3    sl3       pbias_dac  vdd    vdd    pmos_sram  nfin=512   l=20n
Nsl3   vring     lsb3n      sl3    vdd    pmos_lvt   nfin=4     l=20n
Ndl3   dummy     lsb3       sl3    vdd    pmos_lvt   nfin=4     l=20n

* ------------------------------------------------------------------------------
* Unary upper segment, 15 cells of 16 LSB
* ------------------------------------------------------------------------------
Nu0    su0       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu0   vring     unit0n     su0    vdd    pmos_lvt   nfin=8     l=20n
Ndu0   dummy     unit0      su0    vdd    pmos_lvt   nfin=8     l=20n
Nu1    su1       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu1   vring     unit1n     su1    vdd    pmos_lvt   nfin=8     l=20n
Ndu1   dummy     unit1      su1    vdd    pmos_lvt   nfin=8     l=20n
Nu2    su2       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu2   vring     unit2n     su2    vdd    pmos_lvt   nfin=8     l=20n
Ndu2   dummy     unit2      su2    vdd    pmos_lvt   nfin=8     l=20n
Nu3    su3       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu3   vring     unit3n     su3    vdd    pmos_lvt   nfin=8     l=20n
Ndu3   dummy     unit3      su3    vdd    pmos_lvt   nfin=8     l=20n
Nu4    su4       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu4   vring     unit4n     su4    vdd    pmos_lvt   nfin=8     l=20n
Ndu4   dummy     unit4      su4    vdd    pmos_lvt   nfin=8     l=20n
Nu5    su5       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu5   vring     unit5n     su5    vdd    pmos_lvt   nfin=8     l=20n
Ndu5   dummy     unit5      su5    vdd    pmos_lvt   nfin=8     l=20n
Nu6    su6       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu6   vring     unit6n     su6    vdd    pmos_lvt   nfin=8     l=20n
Ndu6   dummy     unit6      su6    vdd    pmos_lvt   nfin=8     l=20n
Nu7    su7       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu7   vring     unit7n     su7    vdd    pmos_lvt   nfin=8     l=20n
Ndu7   dummy     unit7      su7    vdd    pmos_lvt   nfin=8     l=20n
Nu8    su8       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu8   vring     unit8n     su8    vdd    pmos_lvt   nfin=8     l=20n
Ndu8   dummy     unit8      su8    vdd    pmos_lvt   nfin=8     l=20n
Nu9    su9       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu9   vring     unit9n     su9    vdd    pmos_lvt   nfin=8     l=20n
Ndu9   dummy     unit9      su9    vdd    pmos_lvt   nfin=8     l=20n
Nu10   su10      pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu10  vring     unit10n    su10   vdd    pmos_lvt   nfin=8     l=20n
Ndu10  dummy     unit10     su10   vdd    pmos_lvt   nfin=8     l=20n
Nu11   su11      pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu11  vring     unit11n    su11   vdd    pmos_lvt   nfin=8     l=20n
Ndu11  dummy     unit11     su11   vdd    pmos_lvt   nfin=8     l=20n
Nu12   su12      pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu12  vring     unit12n    su12   vdd    pmos_lvt   nfin=8     l=20n
Ndu12  dummy     unit12     su12   vdd    pmos_lvt   nfin=8     l=20n
Nu13   su13      pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu13  vring     unit13n    su13   vdd    pmos_lvt   nfin=8     l=20n
Ndu13  dummy     unit13     su13   vdd    pmos_lvt   nfin=8     l=20n
Nu14   su14      pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu14  vring     unit14n    su14   vdd    pmos_lvt   nfin=8     l=20n
Ndu14  dummy     unit14     su14   vdd    pmos_lvt   nfin=8     l=20n

* ------------------------------------------------------------------------------
* Dummy node holder
* ------------------------------------------------------------------------------
* An OTA compares the dummy node with vring and drives a PMOS follower that
* sinks the steered-off current, from 6 uA at code 255 to 115 uA at code 0
* at tt. The follower's gate moves about 0.1 V over that range, and the OTA's
* gain of 12 to 20 leaves the dummy node 8 mV or less from vring at every
* code and corner. The follower cannot hold a node that nothing feeds, so
* rkeep feeds it at code 255, where every cell steers into vring. A step of
* one cell settles in about 0.3 ns with a few percent of overshoot.
Nht    tail      pbias      vdd    vdd    pmos_lvt   nfin=21    l=20n   $ 9 uA from the floor bias
Nhv    mirror    vring      tail   vdd    pmos_slvt  nfin=100   l=20n   $ weak inversion, leaves the tail 90 mV at ss_cold
Nhd    hold      dummy      tail   vdd    pmos_slvt  nfin=100   l=20n   $ matches Nhv
Nhm    mirror    mirror     vss    vss    nmos_rvt   nfin=32    l=20n   $ sits near the middle of hold's range
Nho    hold      mirror     vss    vss    nmos_rvt   nfin=32    l=20n   $ matches Nhm, 1.4 mV threshold sigma
Nhf    vss       hold       dummy  vdd    pmos_slvt  nfin=60    l=20n   $ weak inversion up to 140 uA
rkeep  vdd       dummy      {50k*res_scale}                             $ 6 uA at tt, 8 uA at ff_hot
chold  hold      vss        {5f*cap_scale}                              $ phase margin at ff_hot

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------
* Kept small because vring carries the proportional step. The step settles
* within one half period of the ring.
cdec   vring  vss    {150f*cap_scale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_pbias      pbias      vss  {wire_cap}
cw_pbias_dac  pbias_dac  vss  {wire_cap}
cw_dummy      dummy      vss  {wire_cap}
cw_tail       tail       vss  {wire_cap}
cw_mirror     mirror     vss  {wire_cap}
cw_hold       hold       vss  {wire_cap}
cw_sl0        sl0        vss  {wire_cap}
cw_sl1        sl1        vss  {wire_cap}
cw_sl2        sl2        vss  {wire_cap}
cw_sl3        sl3        vss  {wire_cap}
cw_su0        su0        vss  {wire_cap}
cw_su1        su1        vss  {wire_cap}
cw_su2        su2        vss  {wire_cap}
cw_su3        su3        vss  {wire_cap}
cw_su4        su4        vss  {wire_cap}
cw_su5        su5        vss  {wire_cap}
cw_su6        su6        vss  {wire_cap}
cw_su7        su7        vss  {wire_cap}
cw_su8        su8        vss  {wire_cap}
cw_su9        su9        vss  {wire_cap}
cw_su10       su10       vss  {wire_cap}
cw_su11       su11       vss  {wire_cap}
cw_su12       su12       vss  {wire_cap}
cw_su13       su13       vss  {wire_cap}
cw_su14       su14       vss  {wire_cap}
.ends ring_dac
