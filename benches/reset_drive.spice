* az and rst as the logic drives them for one frame
vaz_in az_s 0 pwl(0 0 {tstart} 0 {tstart+1n} {vdig} {taz} {vdig} {taz+1n} 0)
raz_in az_s az 1k
vrst_in rst_s 0 pwl(0 {vdig} {trelease} {vdig} {trelease+1n} 0)
rrst_in rst_s rst 1k
