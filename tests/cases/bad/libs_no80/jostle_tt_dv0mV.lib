../../../../lib/jostle_tt_dv0mV.lib