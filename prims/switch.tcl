namespace eval switch {}; namespace eval mim_array {}
