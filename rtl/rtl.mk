# sequencer builds (filled in with the sequencer)
rtl:
