../../../../lib/jostle_tt_dv20mV.lib