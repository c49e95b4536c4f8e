Thick-oxide marker gaps in the redrawn core
===========================================

A redraw of the core for the rebuilt amplifier and follower that was clean
in Magic's full DRC failed the kit's KLayout deck with seven hvi.2a errors
(thick-oxide spacing below 0.7 um) in ``signoff run
signoff/isagate_core.toml --only drc,lvs,pex``. Magic writes the marker
around every 5 V device and tap, grown by 0.345 um and shrunk back, so a gap
of up to 0.69 um between two markers is filled and a wider one stays open.

Two placements left gaps just above that. In the follower's NMOS row, XMNB
and XMVS were raised 0.5 um so that their gates line up with the taller
XMI2 on the ibp bar, which put their marker 0.695 um from the marker of the
ring below. In the amplifier's NMOS row, XMBD, whose diffusion is only
0.42 um high, stood 0.7 um from the tall XMBXY. Their markers were 0.33 um
apart, and the fill stopped short of XMBD's top edge, because the shrink
also pulls back from that edge, so a 0.33 um gap remained beside the upper
part of XMBD.

XMNB and XMVS now sit 10 nm higher, which opens their gap to 0.705 um, and
XMBD keeps 1.1 um from XMBXY. The same run then reported zero errors in both
decks, with LVS matched.
