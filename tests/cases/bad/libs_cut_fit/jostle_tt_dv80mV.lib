../libs_full/jostle_tt_dv80mV.lib