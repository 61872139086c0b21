* Reference currents and RF load on the amplifier's pins

Xref_iref iref refpush i=20u
Xref_main iref_main refpull i={iref_main}
Xref_ith1 ith_p1 refpull i={ith_peak}
Xref_ith2 ith_p2 refpull i={ith_peak}
Xref_ical1 ical_p1 refpush i={ical_p1}
Xref_ical2 ical_p2 refpush i={ical_p2}

Xload rf_out 0 rfport
