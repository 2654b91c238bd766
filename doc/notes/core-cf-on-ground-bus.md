# C_F drawn into the top ground bus

After the retune for the collector feeds, C_M grew from 38 to 46 um plates. The layout script stacks C_F above C_M, so C_F's block rose into the top ground bus, whose height was set from C_FB and the two stage columns only. C_F's bottom plate sits on c2 on Metal5, the same layer as the bus, so `signoff extract signoff/lna_core.toml lna_core` refused the layout with the ports gnd and c2 shorted. Magic's DRC was clean, because a short between two nets on one layer is no rule violation.

The top bus is now placed 6 um above the highest of C_FB, both columns and C_F, so it follows C_F when the output match changes. The core grew from 257.5 x 262.5 um to 274.5 x 270.4 um, mostly for the larger C_M.
