# Model: block files shadowed by decks of the same name

`model/loop_model.sp` includes its blocks by relative name (`divider.sp`, `pump.sp` and so on), and ngspice looks for an included file in its working folder before the folder of the including file. The first lock run of the model stopped with "Too few parameters for subcircuit type divider", because the measurement deck of the divider had been written as `divider.sp` in the same run folder.

The measurement script now names every deck it writes `run_NAME.sp`. A deck that runs the model elsewhere must avoid block names for its own files in its working folder.
