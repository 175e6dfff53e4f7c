* ==============================================================================
* ring_dac.sp   Segmented PMOS current DAC feeding the ring
* ==============================================================================
.subckt ring_dac lsb0n lsb1n lsb2n lsb3n
+ unit0n unit1n unit2n unit3n unit4n unit5n unit6n unit7n
+ unit8n unit9n unit10n unit11n unit12n unit13n unit14n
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
* code 0 at tt and moves the frequency by 1.36 to 1.53 counts over the
* corners. The floor switch is always on and is sized to drop about what a
* cell switch drops.
Npf    sf        pbias      vdd    vdd    pmos_lvt   nfin=1700  l=20n
Nsf    vring     vss        sf     vdd    pmos_lvt   nfin=1700  l=20n

* ------------------------------------------------------------------------------
* Cell bias
* ------------------------------------------------------------------------------
* The cells run at about 7 nA a fin, 64 fins an LSB, so an LSB averages the
* threshold mismatch of 64 fins (about 4% current sigma). sram fins keep
* their drain in saturation at ff_hot where lvt fins at that current would
* not, because their higher threshold puts pbias_dac lower.
*
* pbias_dac carries the gates of 16320 cell fins, and a cell's drain swings
* about 0.3 V when it switches. With a 40 uA mirror, seven cells switching on
* pulled pbias_dac down 28 mV and the ring took 2.7 ns to come within 50 ppm,
* so the mirror runs at 320 uA into a diode eight times larger, which settles
* the same jump in about 1.3 ns. The diode has 6600 fins for each 40 uA, not
* 91 x 64, which puts the LSB at 0.42 uA at tt. With 5990 fins (the old
* DAC's LSB) the step was 1.97 counts at ff_cold against the limit of 2.
Nmird  pbias_dac nref       vss    vss    nmos_lvt   nfin=32    l=20n   $ 320 uA, 8 x the reference
Npdd   pbias_dac pbias_dac  vdd    vdd    pmos_sram  nfin=52800 l=20n   $ 8 x 6600 fins, 0.42 uA an LSB of 64 fins

* ------------------------------------------------------------------------------
* Binary lower segment, 1 to 8 LSB
* ------------------------------------------------------------------------------
* Every switch carries about 0.85 uA a fin (bit 0 half that), so every
* branch drops about the same voltage and sees the same drain-induced
* lowering. With 1-fin low-bit and 2-fin unit switches the unit switch
* dropped 49 mV and every unary boundary stepped 22% of an LSB short at tt.
* The 10 fF drain of each source sits on the switch's own node, never on
* vring.
Nl0    sl0       pbias_dac  vdd    vdd    pmos_sram  nfin=64    l=20n
Nsl0   vring     lsb0n      sl0    vdd    pmos_lvt   nfin=1     l=20n
Nl1    sl1       pbias_dac  vdd    vdd    pmos_sram  nfin=128   l=20n
Nsl1   vring     lsb1n      sl1    vdd    pmos_lvt   nfin=1     l=20n
Nl2    sl2       pbias_dac  vdd    vdd    pmos_sram  nfin=256   l=20n
Nsl2   vring     lsb2n      sl2    vdd    pmos_lvt   nfin=2     l=20n
Nl3    sl3       pbias_dac  vdd    vdd    pmos_sram  nfin=512   l=20n
Nsl3   vring     lsb3n      sl3    vdd    pmos_lvt   nfin=4     l=20n

* ------------------------------------------------------------------------------
* Unary upper segment, 15 cells of 16 LSB
* ------------------------------------------------------------------------------
Nu0    su0       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu0   vring     unit0n     su0    vdd    pmos_lvt   nfin=8     l=20n
Nu1    su1       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu1   vring     unit1n     su1    vdd    pmos_lvt   nfin=8     l=20n
Nu2    su2       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu2   vring     unit2n     su2    vdd    pmos_lvt   nfin=8     l=20n
Nu3    su3       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu3   vring     unit3n     su3    vdd    pmos_lvt   nfin=8     l=20n
Nu4    su4       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu4   vring     unit4n     su4    vdd    pmos_lvt   nfin=8     l=20n
Nu5    su5       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu5   vring     unit5n     su5    vdd    pmos_lvt   nfin=8     l=20n
Nu6    su6       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu6   vring     unit6n     su6    vdd    pmos_lvt   nfin=8     l=20n
Nu7    su7       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu7   vring     unit7n     su7    vdd    pmos_lvt   nfin=8     l=20n
Nu8    su8       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu8   vring     unit8n     su8    vdd    pmos_lvt   nfin=8     l=20n
Nu9    su9       pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu9   vring     unit9n     su9    vdd    pmos_lvt   nfin=8     l=20n
Nu10   su10      pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu10  vring     unit10n    su10   vdd    pmos_lvt   nfin=8     l=20n
Nu11   su11      pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu11  vring     unit11n    su11   vdd    pmos_lvt   nfin=8     l=20n
Nu12   su12      pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu12  vring     unit12n    su12   vdd    pmos_lvt   nfin=8     l=20n
Nu13   su13      pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu13  vring     unit13n    su13   vdd    pmos_lvt   nfin=8     l=20n
Nu14   su14      pbias_dac  vdd    vdd    pmos_sram  nfin=1024  l=20n
Nsu14  vring     unit14n    su14   vdd    pmos_lvt   nfin=8     l=20n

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
cw_sf         sf         vss  {wire_cap}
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
