../../liberty_garbled.lib