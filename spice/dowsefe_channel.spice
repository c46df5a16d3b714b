* ------------------------------------------------------------------------------
* dowsefe_channel.spice: the channel from its leaf cells
* ------------------------------------------------------------------------------
* dowsefe_open holds the leaves with every loop split (cf/pre_hi, lp/lpg,
* sfb/sho) so that the stability bench can open one; dowsefe_channel joins
* them. The pair and its PZ replica sit on the cf side of the first split, so
* that opening it opens both feedback paths of the preamp. Capacitors named Cw are estimated wire loads, to be dropped from a
* leaf's ports once that leaf is drawn and extracted.

.subckt dowsefe_open in out ibias en cf pre_hi lp lpg sfb sho vdd vss
Xbias ibias en nb nsink pb pbgate ncas pcas vref_pre vref_sh ik vdd vss bias_gen
Xpre  in pre pre_hi cf vdd vss nb nsink pb pbgate ncas pcas csa_preamp
Xfb   in cf vref_pre ik lp lpg pz vdd vss krum_fb
Xsh   pre pz sho sfb vref_sh pb vdd vss crrc_shaper
Xbuf  sho out en pb vdd vss sf_buffer

* wire loads
Cw_in      in       vss  30f
Cw_cf      cf       vss  10f
Cw_prehi   pre_hi   vss  20f
Cw_pre     pre      vss  40f
Cw_pz      pz       vss  40f
Cw_lp      lp       vss  10f
Cw_lpg     lpg      vss  10f
Cw_sho     sho      vss  30f
Cw_sfb     sfb      vss  10f
Cw_out     out      vss  30f
Cw_pb      pb       vss  60f
Cw_pbgate  pbgate   vss  20f
Cw_nb      nb       vss  20f
Cw_nsink   nsink    vss  20f
Cw_ncas    ncas     vss  20f
Cw_pcas    pcas     vss  20f
Cw_vrefpre vref_pre vss  20f
Cw_vrefsh  vref_sh  vss  20f
Cw_ik      ik       vss  20f
.ends

.subckt dowsefe_channel in out ibias en vdd vss
Xopen in out ibias en pre_hi pre_hi lp lp sho sho vdd vss dowsefe_open
.ends
