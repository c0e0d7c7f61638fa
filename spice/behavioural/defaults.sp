* BEHAVIOURAL VIEW DEFAULTS
* Include this file ahead of the views and set a corner's own values after it, because the
* last .param of a name wins.
.param refrx_delay=20p  $ in to out at vdd/2
.param bbpd_offset=0  $ added to the sampling instant, within +-100 ps
.param bbpd_delay=30p  $ ref falling to early
.param dco_ftop=9e9  $ band 0, fine 0
.param dco_cband=0.0545  $ share of the top-of-range capacitance per band step
.param dco_cfine=2.75e-4  $ the same per fine line
.param divider_delay=40p  $ ck rising to div rising
.param outbuf_delay=25p

* TIME STEP
* The views read their inputs at the simulator's time points, so every edge out of a view
* lands one or two time steps late (up to about 4 ps at a 1 ps step). Use a 1 ps step or less where
* the divided edge or the detector's decision must be good to a few ps.
