* reference current
iiref vbench iref 20u
riref vbench iref 1meg
