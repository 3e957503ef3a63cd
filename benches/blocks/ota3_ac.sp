khn_ota3 bench: gm, gains, phase lag and DC residue of every output, Rout at O_FB, saturation margin, supply current
* IB and VREF come from khn_bias at the corner. INN is VREF; INP is VREF plus AC. O_FB goes into a
* node held at VREF, O_LP into an NMOS diode (W 4u L 2u), each through a 0 V source that reads its current (i(V...) > 0: current
* into the node). PD/PDB from sources through 1 kohm, 10 ns edges: enabled to 30 us, disabled after.
.option method=gear reltol=1e-4
VDDS VDDS 0 {vdd}
VMEAS VDDS VDD 0
VSS VSS 0 0
* Bias: khn_bias on its own supply VDDB (enabled, trim code 100), so that each corner's own bias
* current and VREF are used; the bias outputs that this OTA does not take go into NMOS diodes.
VDDB VDDB 0 {vdd}
XB VDDB VSS VDDB VDDB VSS VSS VREF IBS IB5 IB3 IBH PDX PDBX khn_bias
XDS IBS IBS VSS VSS sg13_hv_nmos w=16u l=8u ng=1 m=4
XD5 IB5 IB5 VSS VSS sg13_hv_nmos w=8u l=5u ng=1 m=1
XDH IBH IBH VSS VSS sg13_hv_nmos w=8u l=8u ng=1 m=4
VINP INP VREF DC 0 AC 1
XU VDD VSS INP VREF O_FB O_LP IB3 PD PDB khn_ota3
VOFB O_FB VREF DC 0 AC 0
VOLP O_LP LLP 0
XLLP LLP LLP VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
VPD PDS 0 PWL(0 0 30u 0 30.01u {vdd})
RPD PDS PD 1k
VPDB PDBS 0 PWL(0 {vdd} 30u {vdd} 30.01u 0)
RPDB PDBS PDB 1k
.control
op
let dc_fb_na = i(vofb)*1e9
echo "dc_fb_na = $&dc_fb_na"
let dc_lp_ua = i(volp)*1e6
echo "dc_lp_ua = $&dc_lp_ua"
let vcn = v(xu.vcn)
echo "vcn_v = $&vcn"
let vcp = v(xu.vcpa)
echo "vcp_v = $&vcp"
* least saturation margin (vds - vdss) of the mirrors and cascodes, and the device that has it
let smin = 10
set sdev = none
foreach dev xmpa.nsg13_hv_pmos xmpac.nsg13_hv_pmos xmpfd.nsg13_hv_pmos xmpfdc.nsg13_hv_pmos xmplp.nsg13_hv_pmos xmplpc.nsg13_hv_pmos xmx.nsg13_hv_pmos xmpbc.nsg13_hv_pmos xmpfbc.nsg13_hv_pmos xmpb.nsg13_hv_pmos xmpfb.nsg13_hv_pmos xmt.nsg13_hv_nmos xmxs.nsg13_hv_nmos xmnac.nsg13_hv_nmos xmnfbc.nsg13_hv_nmos xmna.nsg13_hv_nmos xmnfb.nsg13_hv_nmos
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
let gfb = real(i(vofb))
let glp = real(i(volp))
let gm_fb_us = gfb*1e6
echo "gm_fb_us = $&gm_fb_us"
let gm_lp_us = glp*1e6
echo "gm_lp_us = $&gm_lp_us"
let b22 = -glp/gfb
echo "b22 = $&b22"
ac lin 1 500k 500k
let lag_fb_deg = -cph(-i(vofb))*180/pi
echo "lag_fb_deg = $&lag_fb_deg"
let lag_lp_deg = -cph(i(volp))*180/pi
echo "lag_lp_deg = $&lag_lp_deg"
alter @vinp[acmag] = 0
alter @vofb[acmag] = 1
ac lin 1 5k 5k
let rout_fb_mohm = 1/abs(real(i(vofb)))/1e6
echo "rout_fb_mohm = $&rout_fb_mohm"
tran 20n 40u
meas tran idd_on avg i(vmeas) from=15u to=29u
meas tran idd_off avg i(vmeas) from=36u to=40u
meas tran ifb_off avg i(vofb) from=36u to=40u
let idd_ua = idd_on*1e6
echo "idd_ua = $&idd_ua"
let idd_off_na = idd_off*1e9
echo "idd_off_na = $&idd_off_na"
let pd_fb_ua = abs(ifb_off)*1e6
echo "pd_fb_ua = $&pd_fb_ua"
.endc
.end
