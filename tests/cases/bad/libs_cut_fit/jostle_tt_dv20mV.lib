../libs_full/jostle_tt_dv20mV.lib