* ----------------------------------------------------------------------------
* curdrop.spice    Curdrop channel top cell and its open-loop core
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Core with the three loops open
* ----------------------------------------------------------------------------
* Each loop is split at an OTA output and its feedback input, so a stability
* bench can place its probe between the two pins: out1 to fb1, out2 to out,
* buf to ref. pd high powers the channel down (vss for normal operation).

.subckt channel vdd vss inp ref out trim0 trim1 trim2 trim3 trim4 trim5 out1 fb1 out2 buf pd
xbias      vdd vss nbias pbias ncas pcas pd pdb              bias
xreference vdd vss nbias buf ref pd pdb                      reference
xstage1    vdd vss nbias pbias inp ref out1 fb1 a b          stage1
xtrim      vdd vss nbias ref a b trim0 trim1 trim2 trim3 trim4 trim5 trim_dac
xstage2    vdd vss pbias ncas pcas fb1 ref out2 out          stage2
.ends channel

* ----------------------------------------------------------------------------
* Top cell
* ----------------------------------------------------------------------------

.subckt curdrop vdd vss inp ref out trim0 trim1 trim2 trim3 trim4 trim5 pd
xchannel vdd vss inp ref out trim0 trim1 trim2 trim3 trim4 trim5 fb1 fb1 out ref pd channel
.ends curdrop
