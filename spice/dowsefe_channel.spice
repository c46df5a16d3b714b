* ------------------------------------------------------------------------------
* dowsefe_channel.spice: the channel from its leaf cells
* ------------------------------------------------------------------------------
* dowsefe_open holds the leaves with every loop split (cf/pre_hi, lp/lpg,
* sfb/sho, and in ref_tune vtg/vtune, bgg/bgo, rmg/rm) so that the stability
* bench can open one; dowsefe_channel joins them. The pair and its PZ replica
* sit on the cf side of the first split, so that opening it opens both
* feedback paths of the preamp. The shaper's trims hang on vtg, the load side
* of the tune loop. ref_tune takes its copy of the bench current from ibias,
* the gate of bias_gen's unit diode. Capacitors named Cw are estimated wire
* loads, to be dropped from a leaf's ports once that leaf is drawn and
* extracted. The nets that join two drawn cells (in, and pre_hi with cf)
* keep their estimates until a layout above the cells draws that route.

.subckt dowsefe_open in out ibias en cf pre_hi lp lpg sfb sho vtg vtune bgg bgo rmg rm vdd vss
Xbias ibias en nb nsink pb pbgate ncas pcas vref_pre vref_sh ik clamp vdd vss bias_gen
Xpre  in pre pre_hi cf vdd vss nb nsink pb pbgate ncas pcas csa_preamp
Xfb   in cf vref_pre ik clamp lp lpg pz vdd vss krum_fb
Xsh   pre pz sho sfb vref_sh vtg pb vdd vss crrc_shaper
Xbuf  sho out en pb vdd vss sf_buffer
Xtune ibias en vref_sh vtune vtg bgo bgg rm rmg vdd vss ref_tune

* wire loads
Cw_in      in       vss  30f
Cw_prehi   cf       vss  20f
Cw_pre     pre      vss  40f
Cw_pz      pz       vss  40f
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
Cw_clamp   clamp    vss  10f
Cw_ibias   ibias    vss  20f
Cw_vtune   vtune    vss  10f
Cw_vtg     vtg      vss  40f
Cw_bgo     bgo      vss  5f
Cw_bgg     bgg      vss  5f
Cw_rm      rm       vss  5f
Cw_rmg     rmg      vss  5f
.ends

.subckt dowsefe_channel in out ibias en vdd vss
Xopen in out ibias en pre_hi pre_hi lp lp sho sho vtune vtune bgo bgo rm rm vdd vss dowsefe_open
.ends
