../libs_full/jostle_tt_dv0mV.lib