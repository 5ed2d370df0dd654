* gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos
* Run by sizing/gmid_tables.py, which writes corner.inc (models and temperature) beside it.
.include corner.inc
.param lval=0.5u vds=0.6 vdd=1.2

vgn gn 0 0
vdn dn 0 {vds}
xn dn gn 0 0 sg13_lv_nmos w=10u l={lval} as=3.4p ad=3.4p ps=20.68u pd=20.68u

* pmos referred to its own source, so vgp and vdp sweep the same as the nmos
vsp sp 0 {vdd}
vgp gp sp 0
vdp dp sp {-vds}
xp dp gp sp sp sg13_lv_pmos w=10u l={lval} as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach length 0.13u 0.2u 0.3u 0.5u 0.8u 1u 2u
  foreach drain 0.15 0.3 0.6
    alterparam lval=$length
    alterparam vds=$drain
    reset
    save @n.xn.nsg13_lv_nmos[ids] @n.xn.nsg13_lv_nmos[gm] @n.xn.nsg13_lv_nmos[gds] @n.xn.nsg13_lv_nmos[cgg] @n.xn.nsg13_lv_nmos[vth] @n.xn.nsg13_lv_nmos[vdss]
    dc vgn 0 1.2 0.01
    let id_n = @n.xn.nsg13_lv_nmos[ids]
    let gm_n = @n.xn.nsg13_lv_nmos[gm]
    let gds_n = @n.xn.nsg13_lv_nmos[gds]
    let cgg_n = @n.xn.nsg13_lv_nmos[cgg]
    let vth_n = @n.xn.nsg13_lv_nmos[vth]
    let vdss_n = @n.xn.nsg13_lv_nmos[vdss]
    wrdata nmos_{$length}_{$drain}.txt id_n gm_n gds_n cgg_n vth_n vdss_n
    reset
    save @n.xp.nsg13_lv_pmos[ids] @n.xp.nsg13_lv_pmos[gm] @n.xp.nsg13_lv_pmos[gds] @n.xp.nsg13_lv_pmos[cgg] @n.xp.nsg13_lv_pmos[vth] @n.xp.nsg13_lv_pmos[vdss]
    dc vgp 0 -1.2 -0.01
    let id_p = @n.xp.nsg13_lv_pmos[ids]
    let gm_p = @n.xp.nsg13_lv_pmos[gm]
    let gds_p = @n.xp.nsg13_lv_pmos[gds]
    let cgg_p = @n.xp.nsg13_lv_pmos[cgg]
    let vth_p = @n.xp.nsg13_lv_pmos[vth]
    let vdss_p = @n.xp.nsg13_lv_pmos[vdss]
    wrdata pmos_{$length}_{$drain}.txt id_p gm_p gds_p cgg_p vth_p vdss_p
  end
end
.endc
.end
