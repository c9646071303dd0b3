* references and common mode from a low-impedance source with decoupling
vrefp refp_src 0 1.3
rrefp refp_src refp 10
crefp refp 0 2n
vrefn refn_src 0 0.5
rrefn refn_src refn 10
crefn refn 0 2n
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 10
cvcm vcm 0 2n
