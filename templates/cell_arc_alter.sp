  alter @v{{arc}}[pulse] = [ {{v1}} {{v2}} $&pd {{r1}} {{r2}} $&ph 1 ]
  alter c{{arc}} $&{{load}}
