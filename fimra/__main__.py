from fimra.cli import main

main()
