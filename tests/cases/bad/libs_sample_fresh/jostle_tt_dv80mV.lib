../../../../lib/jostle_tt_dv80mV.lib