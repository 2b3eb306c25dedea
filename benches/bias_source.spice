* the lane's 20 uA from the bench, through 10 Mohm
ibias VDD ibias 20u
rbias VDD ibias 10meg
