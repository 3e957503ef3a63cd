khn_ota5 bench: gm, gains, phase lag and DC residue of every output, Rout at O_INT, saturation margin, supply current
* IB and VREF come from khn_bias at the corner. INN is VREF; INP is VREF plus AC. O_INT and O_FB
* go into nodes held at VREF;
* O_BP goes into an NMOS diode (W 4u L 2u). Each through a 0 V source that reads its current
* (i(V...) > 0: current into the node). PD/PDB from sources through 1 kohm, 10 ns edges:
* enabled to 30 us, disabled after; pd_int_ua is the current the PD switch sinks at O_INT (held at VREF).
.option method=gear reltol=1e-4
VDDS VDDS 0 {vdd}
VMEAS VDDS VDD 0
VSS VSS 0 0
* Bias: khn_bias on its own supply VDDB (enabled, trim code 100), so that each corner's own bias
* current and VREF are used; the bias outputs that this OTA does not take go into NMOS diodes.
VDDB VDDB 0 {vdd}
XB VDDB VSS VDDB VDDB VSS VSS VREF IBS IB5 IB3 IBH PDX PDBX khn_bias
XDS IBS IBS VSS VSS sg13_hv_nmos w=16u l=8u ng=1 m=4
XD3 IB3 IB3 VSS VSS sg13_hv_nmos w=8u l=5u ng=1 m=1
XDH IBH IBH VSS VSS sg13_hv_nmos w=8u l=8u ng=1 m=4
VINP INP VREF DC 0 AC 1
XU VDD VSS INP VREF O_INT O_FB O_BP IB5 PD PDB khn_ota5
VOINT O_INT VREF DC 0 AC 0
VOFB O_FB VREF 0
VOBP O_BP LBP 0
XLBP LBP LBP VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
VPD PDS 0 PWL(0 0 30u 0 30.01u {vdd})
RPD PDS PD 1k
VPDB PDBS 0 PWL(0 {vdd} 30u {vdd} 30.01u 0)
RPDB PDBS PDB 1k
.control
op
let dc_int_na = i(voint)*1e9
echo "dc_int_na = $&dc_int_na"
let dc_fb_na = i(vofb)*1e9
echo "dc_fb_na = $&dc_fb_na"
let dc_bp_ua = i(vobp)*1e6
echo "dc_bp_ua = $&dc_bp_ua"
* least saturation margin (vds - vdss) of the mirrors and cascodes, and the device that has it
let smin = 10
set sdev = none
foreach dev xmpa.nsg13_hv_pmos xmpac.nsg13_hv_pmos xmpb.nsg13_hv_pmos xmpbc.nsg13_hv_pmos xmpfda.nsg13_hv_pmos xmpfdac.nsg13_hv_pmos xmpfdb.nsg13_hv_pmos xmpfdbc.nsg13_hv_pmos xmpint.nsg13_hv_pmos xmpintc.nsg13_hv_pmos xmpfb.nsg13_hv_pmos xmpfbc.nsg13_hv_pmos xmpbp.nsg13_hv_pmos xmpbpc.nsg13_hv_pmos xmt.nsg13_hv_nmos xmna.nsg13_hv_nmos xmnac.nsg13_hv_nmos xmnb.nsg13_hv_nmos xmnbc.nsg13_hv_nmos xmnint.nsg13_hv_nmos xmnintc.nsg13_hv_nmos xmnfb.nsg13_hv_nmos xmnfbc.nsg13_hv_nmos xmnbp.nsg13_hv_nmos
  let m = @n.xu.{$dev}[vds] - @n.xu.{$dev}[vdss]
  if m < smin
    let smin = m
    set sdev = $dev
  end
end
let sat_margin_mv = smin * 1000
echo "sat_margin_mv = $&sat_margin_mv"
echo "least margin: $sdev"
ac lin 1 5k 5k
let gint = real(i(voint))
let gfb = real(i(vofb))
let gbp = real(i(vobp))
let gm_int_us = gint*1e6
echo "gm_int_us = $&gm_int_us"
let gm_fb_us = gfb*1e6
echo "gm_fb_us = $&gm_fb_us"
let gm_bp_us = gbp*1e6
echo "gm_bp_us = $&gm_bp_us"
let b11 = -gfb/gint
echo "b11 = $&b11"
let b13 = gbp/gint
echo "b13 = $&b13"
ac lin 1 500k 500k
let lag_int_deg = -cph(i(voint))*180/pi
echo "lag_int_deg = $&lag_int_deg"
let lag_fb_deg = -cph(-i(vofb))*180/pi
echo "lag_fb_deg = $&lag_fb_deg"
let lag_bp_deg = -cph(i(vobp))*180/pi
echo "lag_bp_deg = $&lag_bp_deg"
alter @vinp[acmag] = 0
alter @voint[acmag] = 1
ac lin 1 5k 5k
let rout_int_mohm = 1/abs(real(i(voint)))/1e6
echo "rout_int_mohm = $&rout_int_mohm"
tran 20n 40u
meas tran idd_on avg i(vmeas) from=15u to=29u
meas tran idd_off avg i(vmeas) from=36u to=40u
meas tran iint_off avg i(voint) from=36u to=40u
let idd_ua = idd_on*1e6
echo "idd_ua = $&idd_ua"
let idd_off_na = idd_off*1e9
echo "idd_off_na = $&idd_off_na"
let pd_int_ua = abs(iint_off)*1e6
echo "pd_int_ua = $&pd_int_ua"
.endc
.end
