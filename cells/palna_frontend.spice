* ----------------------------------------------------------------------------
* palna_frontend.spice : switchless PALNA top cell with coils
* ----------------------------------------------------------------------------
* Coils, gate resistance, MIM plate resistance and wire loads are estimates
* that no drawn cell carries, so they live here. Each block has an inner
* wire factor for nodes inside it and a route factor for the top-level wires
* that reach it. A drawn block sets its inner factor to zero, because its
* extraction then gives those loads, and keeps its route factor, because the
* top level is not drawn.

.subckt palna_frontend ANT RFIN RFOUT MODE IBIAS VDD VDDPA VSS VSSPA
+ inner_lna=0 inner_pa=0 route_lna=1 route_pa=1 route_bias=1 route_net=1

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias  MODE IBIAS vb_lna vcas_lna vb_pa vcas_pa VDD VDDPA VSS VSSPA  palna_bias
xlna   lna_in lna_g lna_gate lna_src lna_mid lna_drn lna_ld RFOUT vb_lna vcas_lna VDD VSS  palna_lna
xpa    pa_in pa_g pa_gate P vb_pa vcas_pa VDDPA VSS VSSPA  palna_pa
xnet   net_p ANT N net_ga net_gn  palna_net

* ----------------------------------------------------------------------------
* Coils, Q of 10
* ----------------------------------------------------------------------------
xl_pi  RFIN    pa_in    palna_coil l={l_pi}
xl_d   VDDPA   P        palna_coil l={l_d}
xl_r   ANT     N        palna_coil l={l_r}
xl_g   N       lna_in   palna_coil l={l_g}
xl_s   lna_src VSS      palna_coil l={l_s}
xl_ld  lna_ld  lna_drn  palna_coil l={l_ld}

* ----------------------------------------------------------------------------
* Gate resistance, both ends contacted
* ----------------------------------------------------------------------------
rg_lna lna_g   lna_gate {rg_lna}
rg_pa  pa_g    pa_gate  {rg_pa}

* ----------------------------------------------------------------------------
* Network MIM plate resistance
* ----------------------------------------------------------------------------
rp_t   P       net_p    {r_c_t}
rp_a   net_ga  VSS      {r_c_a}
rp_n   net_gn  VSS      {r_c_n}

* ----------------------------------------------------------------------------
* Wire loads inside the blocks
* ----------------------------------------------------------------------------
cw_lnag  lna_gate  VSS      {30f*inner_lna}
cw_pag   pa_gate   VSS      {30f*inner_pa}
* cascode drain strips facing the MID strips
cw_mid   lna_drn   lna_mid  {40f*inner_lna}

* ----------------------------------------------------------------------------
* Wire loads of the top-level routes
* ----------------------------------------------------------------------------
cw_a     ANT       VSS      {30f*route_net}
cw_n     N         VSS      {30f*route_net}
cw_p     P         VSS      {30f*route_pa}
cw_pain  pa_in     VSS      {30f*route_pa}
cw_lnain lna_in    VSS      {30f*route_lna}
cw_lnad  lna_drn   VSS      {30f*route_lna}
cw_out   RFOUT     VSS      {30f*route_lna}
cw_ld    lna_ld    VSS      {10f*route_lna}
cw_vbl   vb_lna    VSS      {10f*route_bias}
cw_vcl   vcas_lna  VSS      {10f*route_bias}
cw_vbp   vb_pa     VSS      {10f*route_bias}
cw_vcp   vcas_pa   VSS      {10f*route_bias}
.ends palna_frontend
