* rt_frontend
.subckt rt_frontend vdda vss vbp vbpc dir0 dir1 dir2 dir3 dir4 dir5 dir0_b dir1_b dir2_b dir3_b dir4_b dir5_b qa qb

* SOURCES
XS0 vdda vss vbp vbpc dir0 dir0_b qa qb rt_frontend_slice
XS1 vdda vss vbp vbpc dir1 dir1_b qa qb rt_frontend_slice
XS2 vdda vss vbp vbpc dir2 dir2_b qa qb rt_frontend_slice
XS3 vdda vss vbp vbpc dir3 dir3_b qa qb rt_frontend_slice
XS4 vdda vss vbp vbpc dir4 dir4_b qa qb rt_frontend_slice
XS5 vdda vss vbp vbpc dir5 dir5_b qa qb rt_frontend_slice

* TRANSISTORS
* two unit devices each, drawn ABBA
XQA1 qa qa vss vss npn13G2 Nx=1
XQA2 qa qa vss vss npn13G2 Nx=1
XQB1 qb qb vss vss npn13G2 Nx=1
XQB2 qb qb vss vss npn13G2 Nx=1
* array end dummies
XQD1 vss vss vss vss npn13G2 Nx=1
XQD2 vss vss vss vss npn13G2 Nx=1
.ends rt_frontend

* One steered 1 uA source. The source and its cascode are two stacks in parallel, so the array can
* place the halves of each source on either side of its centre.
.subckt rt_frontend_slice vdda vss vbp vbpc dir dir_b qa qb

* SOURCE AND CASCODE
* long for matching
XPSA nsa vbp vdda vdda sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPSB nsb vbp vdda vdda sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode shields the source
XPCA nd vbpc nsa vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPCB nd vbpc nsb vdda sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* STEERING
* wide switches
XPA qa ga nd vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB qb gb nd vdda sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* A switch gate rises only after the other one has fallen, so one switch is always on and the
* cascode never loses its drain. The pair is a cross-coupled NOR latch on dir and dir_b.
* minimum logic
XLPA1 nla dir vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPA2 ga gb nla vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLNA1 ga dir vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLNA2 ga gb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLPB1 nlb dir_b vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLPB2 gb ga nlb vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLNB1 gb dir_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLNB2 gb ga vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends rt_frontend_slice
