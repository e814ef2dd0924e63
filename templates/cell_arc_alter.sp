  alter @v{{arc}}[pulse] = [ {{v1}} {{v2}} $&pd $&pr $&pf $&ph 1 ]
  alter c{{arc}} $&pc
