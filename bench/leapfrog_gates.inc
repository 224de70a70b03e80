* GATE LOADS
* The bias lines keep the load of every gate that the filters hang on them, so vtg and the load bias
* move as slowly as in the whole circuit. Saturated gates are taken at 0.7 of Cox W L (Cox 8.3 fF/um2)
* over the leapfrog's cells: gm cells of k 10.189 in all, loads of k 10.189.
.param cgate=5.81e-3 leap_gm_k=10.189 leap_load_k=10.189
cgvtg vtg 0 {2 * leap_gm_k * 256e-12 * cgate} ; two tuned tails of W 64 L 2 per k
cgvbf vbf 0 {2 * leap_gm_k * 4e-12 * cgate} ; two fixed tails of W 2 L 1 per k
cgvbcn vbcn 0 {2 * leap_gm_k * 4e-12 * cgate} ; two cascodes of W 8 L 0.25 per k
cgvbp vbp 0 {2 * leap_load_k * 960e-12 * cgate} ; two load sources of W 240 L 2 per k
cgvbpc vbpc 0 {2 * leap_load_k * 320e-12 * cgate} ; two load cascodes of W 160 L 1 per k
cgvbpf vbpf 0 {2 * 5 * 4e-12 * cgate} ; one W 2 L 2 source in each of five loads
cgvbn ibias 0 {2 * 5 * 4e-12 * cgate} ; two W 1 L 2 tails in each of five loads
cgvcm vcm 0 {2 * 5 * 4e-12 * cgate} ; two W 2 L 1 reference devices of the CMFB in each of five loads
