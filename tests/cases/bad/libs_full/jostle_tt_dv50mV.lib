../../../../lib/jostle_tt_dv50mV.lib