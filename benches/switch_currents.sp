* channel currents of the bridge's top and bottom switches in driven_site instance xsite
.save @n.xsite.x_site.xa.xbridge.xmtwe.nsg13_hv_pmos[ids] @n.xsite.x_site.xa.xbridge.xmtce.nsg13_hv_pmos[ids]
.save @n.xsite.x_site.xa.xbridge.xmbnwe.nsg13_hv_nmos[ids] @n.xsite.x_site.xa.xbridge.xmbpwe.nsg13_hv_pmos[ids]
.save @n.xsite.x_site.xa.xbridge.xmbnce.nsg13_hv_nmos[ids] @n.xsite.x_site.xa.xbridge.xmbpce.nsg13_hv_pmos[ids]
