../libs_full/jostle_tt_dv50mV.lib