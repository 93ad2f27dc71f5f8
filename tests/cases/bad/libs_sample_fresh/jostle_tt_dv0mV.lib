../../../../lib/sample/jostle_tt_dv0mV.lib