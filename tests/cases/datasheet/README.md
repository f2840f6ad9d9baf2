Test input for `tests/test_datasheet.py`: a made-up sign-off run, long loop, limits and pending list in the
layout the generator reads. None of these figures are Pucrel's.
