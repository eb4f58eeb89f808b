.subckt mpd_feedback out sum vss

xrf out sum vss rppd w=2u l=193u                             $ 25 kOhm at tt; 2 um wide for matching and current density
xcf sum out cap_cmim w=36u l=36u                         $ about 2 pF, sets the closed-loop bandwidth near 1/(2 pi Rf Cf); top plate on the quiet node

.ends mpd_feedback
