* ==============================================================================
* hebarr_taps.sp    Tap string and bias mirrors
* ==============================================================================

.subckt hebarr_taps vdd vss ibias ibint vg2 vcas

* ------------------------------------------------------------------------------
* Bias input
* ------------------------------------------------------------------------------
* The ibias pin is the gate line of every NMOS mirror. The diode runs at
* about 400 nA per square, so it stays saturated at fast_hot.
XMin1    ibias    ibias  nin    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMin2    nin      ibias  vss    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Integrator bias output
* ------------------------------------------------------------------------------
* Self-cascode with its top 1000 times wider, so the bottom sits near 7 V_T,
* close to the input diode voltage
XMib1    ibm      ibias  nib    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMib2    nib      ibias  vss    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMibc_1  ibint    ibias  ibm    vss   sg13_lv_nmos w=10u   l=1u   as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMibc_2  ibint    ibias  ibm    vss   sg13_lv_nmos w=10u   l=1u   as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMibc_3  ibint    ibias  ibm    vss   sg13_lv_nmos w=10u   l=1u   as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMibc_4  ibint    ibias  ibm    vss   sg13_lv_nmos w=10u   l=1u   as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMibc_5  ibint    ibias  ibm    vss   sg13_lv_nmos w=10u   l=1u   as=3.4p ad=3.4p ps=20.7u pd=20.7u

* ------------------------------------------------------------------------------
* Fed stack sink
* ------------------------------------------------------------------------------
* Four 10 um devices in series at the input width, so the ratio to ibias
* holds over temperature and corners. The 10 nA sets the generator currents
* and the log cascode bias.
XMfd_1   fm       ibias  nfd1   vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfd_2   nfd1     ibias  nfd2   vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfd_3   nfd2     ibias  nfd3   vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfd_4   nfd3     ibias  vss    vss   sg13_lv_nmos w=1u    l=10u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfdc    vbot     ibias  fm     vss   sg13_lv_nmos w=10u   l=1u   as=3.4p ad=3.4p ps=20.7u pd=20.7u

* ------------------------------------------------------------------------------
* Fed stack
* ------------------------------------------------------------------------------
XMd1_1   vg2      vg2    vdd    vdd   sg13_lv_pmos w=2u    l=8u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd1_2   vg2      vg2    vdd    vdd   sg13_lv_pmos w=2u    l=8u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd1_3   vg2      vg2    vdd    vdd   sg13_lv_pmos w=2u    l=8u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd1_4   vg2      vg2    vdd    vdd   sg13_lv_pmos w=2u    l=8u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd2_1   vbot     vbot   vg2    vg2   sg13_lv_pmos w=2u    l=8u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd2_2   vbot     vbot   vg2    vg2   sg13_lv_pmos w=2u    l=8u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd2_3   vbot     vbot   vg2    vg2   sg13_lv_pmos w=2u    l=8u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd2_4   vbot     vbot   vg2    vg2   sg13_lv_pmos w=2u    l=8u   as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Log drain cascode bias
* ------------------------------------------------------------------------------
* An NMOS follower drops vbot by one V_GS, so the log device drains sit well
* below their sources at fast_hot yet keep V_DG small against GIDL
XMcf     vdd      vbot   vcas   vss   sg13_lv_nmos w=1u    l=2u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcs1    csm      ibias  cs1    vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMcs2    cs1      ibias  vss    vss   sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMcsc    vcas     ibias  csm    vss   sg13_lv_nmos w=1.5u  l=1u   as=0.51p ad=0.51p ps=3.68u pd=3.68u


.ends hebarr_taps
