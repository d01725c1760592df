import sys

from .job import main

if __name__ == "__main__":
    if sys.argv[1:2] == ["score"]:
        from .score import main as score_main
        sys.exit(score_main(sys.argv[2:]))
    sys.exit(main())
