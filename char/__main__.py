from char.run import main

main()
