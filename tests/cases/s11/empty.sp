* Stand-in that defines no mixer
