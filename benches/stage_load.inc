* The output stage's input as obuf sees it, in place of the stage itself where a bench leaves it out
* The output bench's in_load_ff is 0.54, 0.47 and 0.63 fF at tt, ss and ff (schematic, its runs at commit 1cb7eb0);
* the largest stands for every corner.
.param stage_load=0.63f
