# nets alone: an instance marked dont_touch is left out of global_connect, so its
# supply pins would stay open
set_dont_touch [get_nets *]
