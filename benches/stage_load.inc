* The output stage's input as obuf sees it, in place of the stage itself where a bench leaves it out
.param stage_load=3f
