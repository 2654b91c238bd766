# Unstable band starts below 1 GHz

The bare input stage with its coils turns negative at b1 from 0.77 GHz at slow (0.83 GHz at typ), lower than the 1 to 1.5 GHz assumed for the first budget. The band starts where L_C1 outgrows its own series loss. f_ser therefore sits at 0.70 GHz, and C_FB grew to 14.4 pF (four plates of 49 um), above the 8 pF allowed for in the area estimate. The sweep is `make pfsf` and its result is doc/pfsf-sweep.txt.
