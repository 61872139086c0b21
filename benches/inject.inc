* One AC sweep for each injection of internal_stability.sp, in the state that const.state_cal,
* const.state_ical1 and const.state_ical2 describe. Each sweep starts from a reset, since an
* operating point sought after another analysis could stall in gmin stepping.
foreach site drv main p1 p2
  reset
  .include apply_codes.inc
  alter vcal dc = $&const.state_cal
  alter iical1 dc = $&const.state_ical1
  alter iical2 dc = $&const.state_ical2
  alter idm_$site acmag = 1
  ac dec 134 0.1G 100G
  let z = v(xdut.{$site}_inp) - v(xdut.{$site}_inn)
  wrdata z_{$site}_dm_{$state}.txt z

  reset
  .include apply_codes.inc
  alter vcal dc = $&const.state_cal
  alter iical1 dc = $&const.state_ical1
  alter iical2 dc = $&const.state_ical2
  alter icmp_$site acmag = 1
  alter icmn_$site acmag = 1
  ac dec 134 0.1G 100G
  let z = (v(xdut.{$site}_inp) + v(xdut.{$site}_inn))/2
  wrdata z_{$site}_cm_{$state}.txt z
end
